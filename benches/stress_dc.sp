* device stress at the dc operating point of each gain state
.include cells/core.spice
.include cells/channel.spice
.include benches/patient.inc
.include benches/references.inc

* dc sources only: a node held by leakage settles over seconds, and only the
* operating point shows where it ends
vdd vdd 0 dc {vdd}
vgain gains 0 dc {vdd}
rgain gains gain 1k
xdut vdd 0 inp inn outp outn gain vref iref rld channel
cloadp outp 0 10p
cloadn outn 0 10p
xpatient inp inn rld body patient

* a start near the working point and KLU, without which gmin and source stepping
* missed it at fast, at 0 c and at 70 c (note on operating-point convergence)
.nodeset v(body)=1.5 v(rld)=1.5 v(outp)=1.5 v(outn)=1.5 v(xdut.xcore.vna)=1.5 v(xdut.xcore.vnb)=1.5
.options klu

* ngspice's transient fallback is turned off, since it can stop short of an
* equilibrium; a failed operating point then writes no file
.control
set num_threads=1
optran 1 1 1 0 10u 0
op
write dc_high.raw
alter vgain dc=0
op
write dc_low.raw
.endc
.end
