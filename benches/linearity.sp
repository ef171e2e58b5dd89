* gain 2 across split electrode offsets of -300, 0 and +300 mv
.include cells/core.spice
.include cells/channel.spice
.include benches/patient.inc
.include benches/references.inc

.param vos=0

vdd vdd 0 {vdd}
vgain gains 0 0
rgain gains gain 1k
xdut vdd 0 inp inn outp outn gain vref iref rld channel
cloadp outp 0 10p
cloadn outn 0 10p
xpatient inp inn rld body patient vos={vos} vac=1

.nodeset v(body)=1.45 v(rld)=1.45 v(outp)=1.5 v(outn)=1.5 v(xdut.xcore.vna)=1.5 v(xdut.xcore.vnb)=1.5
* KLU, where the default solver lost the operating point at slow with the right-leg
* drive extracted (operating-point note)
.options klu

.control
set num_threads=1
save v(outp) v(outn) v(inp) v(inn)
ac lin 1 10 10
let g0 = mag(v(outp)-v(outn))

alterparam vos=0.3
reset
op
let in_max = v(inp)
let out_max = v(outp)
ac lin 1 10 10
let gp = mag(v(outp)-v(outn))

alterparam vos=-0.3
reset
op
let out_min = v(outp)
ac lin 1 10 10
let gm = mag(v(outp)-v(outn))

let devp = abs(ac2.gp/ac1.g0-1)
let devm = abs(ac3.gm/ac1.g0-1)
let gain_dev_pct = 100*(devp+devm+abs(devp-devm))/2
let in_max = op1.in_max
let out_max = op1.out_max
let out_min = op2.out_min
print gain_dev_pct in_max out_max out_min
.endc
.end
