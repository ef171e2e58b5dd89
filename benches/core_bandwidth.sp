* core alone: closed-loop differential bandwidth at gain 4
.include cells/core.spice

vdd vdd 0 {vdd}
vgain gain 0 {vdd}

* inputs at mid-supply common mode, 1 V differential
vinp inp 0 dc 1.5 ac 0.5
vinn inn 0 dc 1.5 ac 0.5 180

* bias currents from sources with the impedance of a mirror output
iiba vdd iba 0.5u
riba iba 0 1g
iibb vdd ibb 0.5u
ribb ibb 0 1g
ii2a vdd i2a 0.15u
ri2a i2a 0 1g
ii2b vdd i2b 0.15u
ri2b i2b 0 1g

xdut vdd 0 inp inn outp outn gain iba ibb i2a i2b core

* outputs: 10 pF each and the two right-leg averaging legs into the integrator's virtual ground
cloadp outp 0 10p
cloadn outn 0 10p
vavg avg 0 1.5
xrp1 outp rp1 0 rhigh w=0.5u l=771u b=0
xrp2 rp1 rp2 0 rhigh w=0.5u l=771u b=0
xrp3 rp2 rp3 0 rhigh w=0.5u l=771u b=0
xrp4 rp3 avg 0 rhigh w=0.5u l=771u b=0
xrn1 outn rn1 0 rhigh w=0.5u l=771u b=0
xrn2 rn1 rn2 0 rhigh w=0.5u l=771u b=0
xrn3 rn2 rn3 0 rhigh w=0.5u l=771u b=0
xrn4 rn3 avg 0 rhigh w=0.5u l=771u b=0

.nodeset v(outp)=1.5 v(outn)=1.5

.control
set num_threads=1
save v(outp) v(outn)
ac dec 50 10 10meg
let mag = abs(v(outp) - v(outn))
meas ac gain_lf find mag at=100
let level = mag / gain_lf
meas ac f3db when level=0.70711 fall=1
let gain4 = gain_lf
let f3db_g4_khz = f3db / 1000
print gain4
print f3db_g4_khz
.endc
.end
