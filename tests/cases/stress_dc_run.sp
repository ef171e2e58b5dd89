* mos stand-ins at the operating point of each gain state, for the dc stress post
.include cells.spice

.subckt stage p q r well
xcore p tap r well cell
rtap1 q tap 1k
rtap2 tap 0 3k                   ; tap at 0.75 q
.ends stage

vdd vdd 0 dc 3.3
vgain gain 0 dc 3.3
va na 0 dc 2.4
vb nb 0 dc 0.5
vc nc 0 dc 0.5
vd nd 0 dc 2.5
xdut na nb nc nd stage

.control
set num_threads=1
optran 1 1 1 0 10u 0
op
write dc_high.raw
alter vgain dc=0
alter va dc=0.4
alter vb dc=0.8
alter vc dc=3.2
alter vd dc=1.6
op
write dc_low.raw
.endc

.end
