* device stress through start-up, gain toggling, a lead off and an input at either rail
.include cells/core.spice
.include cells/bias.spice
.include cells/rld.spice
.include benches/patient.inc

* a 2 us supply ramp, five times the start-up bench's, is the harder case for q3
vdd vdd 0 dc {vdd} pwl(0 0 2u {vdd})
vref vrefs 0 dc 1.5 pwl(0 0 2u 1.5)
rvref vrefs vref 10k
iiref 0 iref dc 1u pwl(0 0 2u 1u)
riref iref 0 1g
criref iref 0 0.5p
vgain gains 0 dc {vdd} pwl(0 0 2u {vdd} 2m {vdd} 2.001m 0 2.5m 0 2.501m {vdd})
rgain gains gain 1k
* the channel's blocks at the top level, so that probes reach the drawn core's nets
xcore vdd 0 inp inn outp outn gain iba ibb i2a i2b core
xbias vdd 0 iref iba ibb ibr i2a i2b bias
xrld vdd 0 outp outn vref rld ibr rld
cwba iba 0 50f
cwbb ibb 0 50f
cwbr ibr 0 50f
cw2a i2a 0 50f
cw2b i2b 0 50f
cloadp outp 0 10p
cloadn outn 0 10p

* patient, with the inp lead on a contact and two faults that pull it to a rail
* each contact ramps its conductance over 100 us on a log scale, since a
* linear ramp from 1 pS moves by decades in the first nanosecond and stalls the solver
vhcp ep body dc 75m
vhcn en body dc -75m
xelp ep epl electrode
blead epl inp i = v(epl,inp)*pwr(10,12*v(leadon)-12)
xeln en inn electrode
rprot rld rle 100k
xelr body rle electrode
cbody body 0 200p
vmains mains 0 sin(0 100 50)
cmains mains body 0.2p
bhigh vdd inp i = v(vdd,inp)*pwr(10,12*v(tohigh)-15)
blow inp 0 i = v(inp)*pwr(10,12*v(tolow)-15)
vleadon leadon 0 dc 1 pwl(0 1 3m 1 3.1m 0 4m 0 4.1m 1)
vtohigh tohigh 0 dc 0 pwl(0 0 5m 0 5.1m 1 5.5m 1 5.6m 0)
vtolow tolow 0 dc 0 pwl(0 0 6m 0 6.1m 1 6.5m 1 6.6m 0)

.control
set num_threads=1
tran 1u 25m 0 5u uic
write stress.raw
let vcea = v(xcore.xa.vfp)-v(xcore.vna)
let vceb = v(xcore.xb.vfp)-v(xcore.vnb)
meas tran vcea_max max vcea
meas tran vceb_max max vceb
let q3_vce_max = (vcea_max+vceb_max+abs(vcea_max-vceb_max))/2
* emitter-base reverse: q3 and both clamp diodes of each amplifier
let eb = v(xcore.vna)-v(xcore.xa.b1)
meas tran eb1 max eb
let eb = v(xcore.vnb)-v(xcore.xb.b1)
meas tran eb2 max eb
let eb = v(xcore.xa.cl)-v(xcore.xa.vfp)
meas tran eb3 max eb
let eb = v(xcore.xb.cl)-v(xcore.xb.vfp)
meas tran eb4 max eb
let eb = v(xcore.vna)-v(xcore.xa.cl)
meas tran eb5 max eb
let eb = v(xcore.vnb)-v(xcore.xb.cl)
meas tran eb6 max eb
let eb12 = (eb1+eb2+abs(eb1-eb2))/2
let eb34 = (eb3+eb4+abs(eb3-eb4))/2
let eb56 = (eb5+eb6+abs(eb5-eb6))/2
let eb14 = (eb12+eb34+abs(eb12-eb34))/2
let veb_reverse_max = (eb14+eb56+abs(eb14-eb56))/2
* recovery is judged against the settled state just before the first gain toggle
meas tran outp_f find v(outp) at=1.9m
meas tran outn_f find v(outn) at=1.9m
meas tran body_f find v(body) at=1.9m
let n = length(time)
let r1 = abs(v(outp)[n-1]-outp_f)
let r2 = abs(v(outn)[n-1]-outn_f)
let r3 = abs(v(body)[n-1]-body_f)
let r12 = (r1+r2+abs(r1-r2))/2
let recovery_mv = 1000*(r12+r3+abs(r12-r3))/2
print q3_vce_max recovery_mv veb_reverse_max
.endc
.end
