* input-referred noise at gain 4, inputs shorted at 1.5 v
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
vcm inn 0 1.5
vdiff inp inn dc 0 ac 1
rprot rld rle 100k
xelr inn rle electrode


.nodeset v(xdut.xcore.vna)=1.5 v(xdut.xcore.vnb)=1.5
.control
set num_threads=1
noise v(outp,outn) vdiff dec 20 0.2 500
setplot noise1
write noise.raw inoise_spectrum onoise_spectrum
.endc
.end
