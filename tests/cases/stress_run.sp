* mos stand-ins two subcircuit levels below the top, for the stress post
.include cells.spice

.subckt stage p q r well
xcore p tap r well cell
rtap1 q tap 1k
rtap2 tap 0 3k                   ; tap at 0.75 q
.ends stage

* plateaus from 0.1 ms to 1 ms, 1.1 ms to 2 ms, 2.1 ms to 3 ms and 3.1 ms to 4 ms
va na 0 pwl(0 0 0.1m 2.4 1m 2.4 1.1m 0.4 2m 0.4 2.1m 3.3 3m 3.3 3.1m 2.6 4m 2.6)
vb nb 0 pwl(0 0 0.1m 0.5 1m 0.5 1.1m 0.8 2m 0.8 2.1m 1.9 3m 1.9 3.1m 2.5 4m 2.5)
vc nc 0 pwl(0 0 0.1m 0.5 1m 0.5 1.1m 3.2 2m 3.2 2.1m 1.1 3m 1.1 3.1m 3.3 4m 3.3)
vd nd 0 pwl(0 0 0.1m 2.5 1m 2.5 1.1m 1.6 2m 1.6 2.1m 1.2 3m 1.2 3.1m 0.3 4m 0.3)
xdut na nb nc nd stage

.control
set num_threads=1
tran 10u 4m
write stress.raw
.endc

.end
