* supply current of the whole channel at gain 4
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
xpatient inp inn rld body patient

.nodeset v(body)=1.45 v(rld)=1.45 v(outp)=1.5 v(outn)=1.5 v(xdut.xcore.vna)=1.5 v(xdut.xcore.vnb)=1.5

* KLU, where the default solver lost this operating point at typ and the transient
* fallback left it unsettled (note on operating-point convergence)
.options klu

.control
set num_threads=1
save i(vdd)
tran 10u 4m 0 10u
meas tran idd avg i(vdd) from=2m to=4m
let idd_ua = -idd*1e6
print idd_ua
.endc
.end
