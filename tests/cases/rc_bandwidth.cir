* differential rc low-passes at gain 2 and gain 4

vinp inp 0 dc 0 ac 0.5
vinn inn 0 dc 0 ac 0.5 180

* gain 2, corner 159.15 Hz
e2p a2p 0 inp inn 1
e2n a2n 0 inp inn -1
r2p a2p out2p 1k
r2n a2n out2n 1k
c2p out2p 0 1u
c2n out2n 0 1u

* gain 4, corner 79.577 Hz
e4p a4p 0 inp inn 2
e4n a4n 0 inp inn -2
r4p a4p out4p 2k
r4n a4n out4n 2k
c4p out4p 0 1u
c4n out4n 0 1u

.control
set num_threads=1
ac dec 20 1 100k
let vout = v(out2p) - v(out2n)
write bw_g2.raw vout
set filetype=ascii
write bw_g2_ascii.raw vout
set filetype=binary
let vout = v(out4p) - v(out4n)
write bw_g4.raw vout
.endc

.end
