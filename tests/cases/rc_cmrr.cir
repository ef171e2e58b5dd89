* rc low-pass pair with a 2 % resistor mismatch, driven differentially and in common mode

* differential drive
vdp dp 0 dc 0 ac 0.5
vdn dn 0 dc 0 ac 0.5 180
rdp dp dop 1k
rdn dn don 1.02k
cdp dop 0 1u
cdn don 0 1u

* common-mode drive
vcm cm 0 dc 0 ac 1
rcp cm cop 1k
rcn cm con 1.02k
ccp cop 0 1u
ccn con 0 1u

.control
set num_threads=1
ac dec 20 1 100k
let vout = v(dop) - v(don)
write cmrr_dm.raw vout
let vout = v(cop) - v(con)
write cmrr_cm.raw vout
.endc

.end
