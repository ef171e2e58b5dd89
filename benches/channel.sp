* whole channel at gain 4 through the electrode models, right-leg loop closed
.include cells/core.spice
.include cells/channel.spice
.include benches/patient.inc
.include benches/references.inc

.csparam fsig=10
.csparam vsig=1m

vdd vdd 0 {vdd}
vgain gains 0 {vdd}
rgain gains gain 1k
xdut vdd 0 inp inn outp outn gain vref iref rld channel
cloadp outp 0 10p
cloadn outn 0 10p
xpatient inp inn rld body patient vos=150m vsig=1m fsig=10

* gain from the signal's fourier component over whole periods of 10 hz and 50 hz
.nodeset v(body)=1.45 v(rld)=1.45 v(outp)=1.8 v(outn)=1.2 v(xdut.xcore.vna)=1.5 v(xdut.xcore.vnb)=1.5
* KLU finds the starting point directly (operating-point note)
.options klu

.control
set num_threads=1
save v(outp) v(outn) v(body) v(rld)
tran 20u 0.3 0 20u
let vd = v(outp)-v(outn)
write channel.raw vd v(body) v(rld)
let ps = vd*sin(2*pi*fsig*time)
let pc = vd*cos(2*pi*fsig*time)
meas tran si integ ps from=0.1 to=0.3
meas tran ci integ pc from=0.1 to=0.3
let gain = sqrt(si^2+ci^2)*2/0.2/vsig
let gain_error_pct = (gain/4-1)*100
meas tran body_pp pp v(body) from=0.1 to=0.3
meas tran rld_min min v(rld) from=0.1 to=0.3
meas tran rld_max max v(rld) from=0.1 to=0.3
meas tran outp_max max v(outp) from=0.1 to=0.3
meas tran outn_min min v(outn) from=0.1 to=0.3
print gain gain_error_pct
.endc
.end
