* bias network alone: block currents against the reference
.include cells/bias.spice

* supply and reference ramp up together, the reference through the source
* impedance that the channel benches give it
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
iiref 0 irefs dc 1u pwl(0 0 10u 1u)
riref irefs 0 1g
criref irefs 0 0.5p
vsref irefs iref 0

xdut vdd 0 iref iba ibb ibr i2a i2b bias

* ammeters into the next stages
vsa iba ina 0
vsb ibb inb 0
vsr ibr inr 0
vs2a i2a in2a 0
vs2b i2b in2b 0

* amplifier n references (cfoa), one per block current
xrnba ina nbqa 0 rhigh w=0.5u l=110u b=0
xmnbca nbqa ina nbxa 0 sg13_hv_nmos w=5u l=2u
xmnba nbxa nbqa nbsa 0 sg13_hv_nmos w=5u l=10u
xrnbsa nbsa 0 0 rhigh w=0.5u l=110u b=0
xrnbb inb nbqb 0 rhigh w=0.5u l=110u b=0
xmnbcb nbqb inb nbxb 0 sg13_hv_nmos w=5u l=2u
xmnbb nbxb nbqb nbsb 0 sg13_hv_nmos w=5u l=10u
xrnbsb nbsb 0 0 rhigh w=0.5u l=110u b=0

* right-leg reference (rld)
xmbc inr inr nbr 0 sg13_hv_nmos w=4u l=2u ng=1
xmb nbr nbr 0 0 sg13_hv_nmos w=2u l=4u ng=2

* m2 replica inputs (cfoa)
xrqa in2a nqqa 0 rhigh w=0.5u l=110u b=0
xmqca nqqa in2a nqxa 0 sg13_hv_nmos w=5u l=2u
xmqa nqxa nqqa nqsa 0 sg13_hv_nmos w=10u l=20u
xrqsa nqsa 0 0 rhigh w=0.5u l=110u b=0
xrqb in2b nqqb 0 rhigh w=0.5u l=110u b=0
xmqcb nqqb in2b nqxb 0 sg13_hv_nmos w=5u l=2u
xmqb nqxb nqqb nqsb 0 sg13_hv_nmos w=10u l=20u
xrqsb nqsb 0 0 rhigh w=0.5u l=110u b=0

* the bias lines across the die
cwba iba 0 50f
cwbb ibb 0 50f
cwbr ibr 0 50f
cw2a i2a 0 50f
cw2b i2b 0 50f

.control
set num_threads=1
save i(vsref) i(vsa) i(vsb) i(vsr) i(vs2a) i(vs2b)
tran 0.5u 300u 0 1u

* settled currents over the last 50 us, and iba's change since 90 us before
meas tran iref_a avg i(vsref) from=250u to=300u
meas tran iba_a avg i(vsa) from=250u to=300u
meas tran ibb_a avg i(vsb) from=250u to=300u
meas tran ibr_a avg i(vsr) from=250u to=300u
meas tran i2a_a avg i(vs2a) from=250u to=300u
meas tran i2b_a avg i(vs2b) from=250u to=300u
meas tran iba_earlier avg i(vsa) from=200u to=210u

* errors against half the reference
let half = iref_a / 2
let block_error_pct = 100 * max(abs(iba_a / half - 1), max(abs(ibb_a / half - 1), abs(ibr_a / half - 1)))
let pair_error_pct = 100 * abs(iba_a / ibb_a - 1)
let settling_pct = 100 * abs(iba_earlier / iba_a - 1)

let iref_ua = iref_a * 1e6
let iba_ua = iba_a * 1e6
let ibb_ua = ibb_a * 1e6
let ibr_ua = ibr_a * 1e6
let i2a_ua = i2a_a * 1e6
let i2b_ua = i2b_a * 1e6
print iref_ua iba_ua ibb_ua ibr_ua i2a_ua i2b_ua
print block_error_pct pair_error_pct settling_pct
.endc
.end
