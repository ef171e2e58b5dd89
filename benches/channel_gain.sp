* whole drawn channel at gain 4, 10 hz, through the electrode models, right-leg loop closed
.include cells/channel.spice
.include benches/patient.inc
.include benches/references.inc

vdd vdd 0 {vdd}
vgain gains 0 {vdd}
rgain gains gain 1k
xdut vdd 0 inp inn outp outn gain vref iref rld channel
cloadp outp 0 10p
cloadn outn 0 10p
xpatient inp inn rld body patient vos=150m vac=1

.nodeset v(body)=1.45 v(rld)=1.45 v(outp)=1.8 v(outn)=1.2
* KLU finds the starting point directly (operating-point note)
.options klu

.control
set num_threads=1
save v(outp) v(outn) v(body)
op
let outp_dc = v(outp)
let outn_dc = v(outn)
let body_dc = v(body)
print outp_dc outn_dc body_dc
ac lin 1 10 10
let gain = mag(v(outp)-v(outn))
let gain_error_pct = (gain/4-1)*100
print gain gain_error_pct
.endc
.end
