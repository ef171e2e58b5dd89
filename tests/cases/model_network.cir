* a network of known parameters for the model extraction: two current-feedback
* amplifiers of ideal elements with Rz = 200 MOhm, Cz = 20 pF, ri = 40 kOhm,
* Li = 0.3 H, ro = 30 kOhm and kcm = +-1e-4, run through the model bench's fixtures
* (open loop, load step, gain 4 with 25 and 50 kOhm added, common mode, Rf unit)

.subckt known vp vn out k=0
ex x 0 vp 0 {1 + k}
rin x m 40k
lin m s 0.3
vsn s vn 0
fz 0 z vsn 1
rz z vp 200meg
cz z 0 20p
eo o 0 z 0 1
ro o out 30k
.ends

.param rs=1m
* open loop
xa1 pa1 ap1 oa known k=1e-4
xb1 pb1 bp1 ob known k=-1e-4
vpa1 pa1 0 1.5
vpb1 pb1 0 1.5
vsa ap1 an1 0
vsb bp1 bn1 0
rfa1 outp1 an1 150k
rfb1 outn1 bn1 150k
rg1 an1 bn1 100k
lba oa outp1 1e9
lbb ob outn1 1e9
cba outp1 0 1
cbb outn1 0 1
cla oa 0 10p
clb ob 0 10p
iia 0 an1 dc 0 ac 1
iib 0 bn1 dc 0 ac 0
ista oa 0 dc 0 pwl(0 0 50u 0 51u 100n)
istb ob 0 dc 0 pwl(0 0 50u 0 51u 100n)

* closed loop at gain 4
xa2 inp ap2 outp known k=1e-4
xb2 inn bp2 outn known k=-1e-4
vhcp inp 0 dc 1.5 ac 0.5
vhcn inn 0 dc 1.5 ac 0.5 180
rsa ap2 an2 1m
rsb bp2 bn2 1m
rfa2 outp an2 150k
rfb2 outn bn2 150k
rg2 an2 bn2 100k
cloadp outp 0 10p
cloadn outn 0 10p

* one unit of Rf
vru ru 0 1
rru ru 0 25k

.control
set num_threads=1
op
let runit = 1/abs(i(vru))
write unit.raw runit
ac dec 20 1 1meg
let iin = i(vsa)
let vout = v(oa)
write ol_a.raw iin vout
let vout = v(outp)-v(outn)
write cl_0.raw vout
alter iia acmag=0
alter iib acmag=1
ac dec 20 1 1meg
let iin = i(vsb)
let vout = v(ob)
write ol_b.raw iin vout
alter rsa = 25k
alter rsb = 25k
ac dec 20 1 1meg
let vout = v(outp)-v(outn)
write cl_1.raw vout
alter rsa = 50k
alter rsb = 50k
ac dec 20 1 1meg
let vout = v(outp)-v(outn)
write cl_2.raw vout
alter rsa = 1m
alter rsb = 1m
alter vhcp acmag=1
alter vhcn acmag=1
alter vhcn acphase=0
ac dec 20 1 1meg
let vout = v(outp)-v(outn)
write cm.raw vout
tran 0.1u 100u
write step.raw v(oa) v(ob)
.endc
.end
