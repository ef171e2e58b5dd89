* cmrr at gain 4 with the right-leg loop open and balanced electrodes
.include cells/core.spice
.include cells/channel.spice
.include benches/patient.inc
.include benches/references.inc

vdd vdd 0 {vdd}
vgain gains 0 {vdd}
rgain gains gain 1k
xdut vdd 0 inp inn outp outn gain vref iref rld channel
cloadp outp 0 10p
cloadn outn 0 10p

* the body is held by the common-mode source, so the right-leg output only loads it
vbody body 0 dc 1.5 ac 1
vhcp ep body dc 0 ac 0
vhcn en body dc 0 ac 0
xelp ep inp electrode
xeln en inn electrode
rprot rld rle 100k
xelr body rle electrode


.nodeset v(xdut.xcore.vna)=1.5 v(xdut.xcore.vnb)=1.5

* KLU finds the operating point of every mismatch sample; the transient fallback is off,
* since its point need not be an equilibrium (operating-point note)
.options klu
.control
set num_threads=1
optran 1 1 1 0 10u 0
save v(outp) v(outn)
ac dec 10 1 100k
let vout = v(outp)-v(outn)
write cmrr_cm.raw vout
alter vbody acmag=0
alter vhcp acmag=0.5
alter vhcn acmag=0.5
alter vhcn acphase=180
ac dec 10 1 100k
let vout = v(outp)-v(outn)
write cmrr_dm.raw vout
.endc
.end
