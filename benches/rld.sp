* right-leg loop gain into the electrode model, by voltage and current injection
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
vprobe rld rlx dc 0 ac 1
iprobe 0 rlx dc 0 ac 0
xpatient inp inn rlx body patient

* t = (tv ti - 1)/(tv + ti + 2) from the two injections
.nodeset v(body)=1.45 v(rld)=1.45 v(outp)=1.5 v(outn)=1.5 v(xdut.xcore.vna)=1.5 v(xdut.xcore.vnb)=1.5

* KLU, where the default solver lost this operating point at fast
* (note on operating-point convergence)
.options klu

.control
set num_threads=1
save v(rld) v(rlx) i(vprobe)
ac dec 20 1 1meg
let tv = -v(rld)/v(rlx)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 20 1 1meg
let ti = -i(vprobe)/(1+i(vprobe))
let t = (ac1.tv*ti-1)/(ac1.tv+ti+2)
write rld.raw t
.endc
.end
