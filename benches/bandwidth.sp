* closed-loop differential response at gain 4 and gain 2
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
xpatient inp inn rld body patient vac=1

.nodeset v(body)=1.45 v(rld)=1.45 v(outp)=1.5 v(outn)=1.5 v(xdut.xcore.vna)=1.5 v(xdut.xcore.vnb)=1.5

* KLU, where the default solver lost this operating point at fast
* (note on operating-point convergence)
.options klu

.control
set num_threads=1
save v(outp) v(outn)
ac dec 20 1 10meg
let vout = v(outp)-v(outn)
write bw_g4.raw vout
alter vgain dc=0
ac dec 20 1 10meg
let vout = v(outp)-v(outn)
write bw_g2.raw vout
.endc
.end
