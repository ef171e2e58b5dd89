* right-leg drive alone: loop crossover through the body, and the integrator's unity-gain frequency
.include benches/patient.inc

vdd vdd 0 {vdd}

* reference and bias current as the channel feeds them
vvref vrefs 0 1.5
rvref vrefs vref 10k
iib 0 ib 0.5u
rib ib 0 1g
cib ib 0 0.5p

xdut vdd 0 outp outn vref rld ib rld

* right-leg path into the body
xpatient inp inn rld body patient

* core outputs: they follow the body's common mode, so the body closes the loop at dc and
* holds rld at vref plus the offset; the ratio below is the block's own transfer
vdrive drive body dc 0 ac 1
routp drive outp 1k
routn drive outn 1k
cloadp outp 0 10p
cloadn outn 0 10p

.nodeset v(rld)=1.5 v(body)=1.5 v(outp)=1.5 v(outn)=1.5 v(xdut.inv)=1.5

.control
set num_threads=1
op
let rld_v = v(rld)
let inv_offset_mv = 1000 * (v(xdut.inv) - v(vref))
print rld_v
print inv_offset_mv
save v(rld) v(outp) v(outn) v(body) v(drive)
ac dec 50 10 1meg
let gain = abs(2 * v(rld) / (v(outp) + v(outn)))
meas ac gain_100hz find gain at=100
meas ac ugf_hz when gain=1 fall=1
* the loop, broken at vdrive
let loop = abs(v(body) / v(drive))
meas ac loop_ugf_hz when loop=1 fall=1
.endc
.end
