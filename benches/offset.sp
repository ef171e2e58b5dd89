* input-referred offset at gain 4, inputs shorted at 1.5 v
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
vcm inp 0 1.5
rshort inp inn 1
rprot rld rle 100k
xelr inp rle electrode


.nodeset v(xdut.xcore.vna)=1.5 v(xdut.xcore.vnb)=1.5
.control
set num_threads=1
op
let vos_mv = (v(outp)-v(outn))/4*1000
print vos_mv
.endc
.end
