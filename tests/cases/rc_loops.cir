* loops broken at an inverting stage, each t = -v(ret)/v(inj)

* cfoa_a: dc loop gain 100, poles at 10 Hz and 2 kHz
via inja 0 dc 0 ac 1
ea1 na1 0 inja 0 -100
ra1 na1 pa1 1k
ca1 pa1 0 15.915u
ea2 na2 0 pa1 0 1
ra2 na2 reta 1k
ca2 reta 0 79.577n

* cfoa_b: dc loop gain 100, poles at 10 Hz and 500 Hz
vib injb 0 dc 0 ac 1
eb1 nb1 0 injb 0 -100
rb1 nb1 pb1 1k
cb1 pb1 0 15.915u
eb2 nb2 0 pb1 0 1
rb2 nb2 retb 1k
cb2 retb 0 318.31n

* rail: dc loop gain 30, poles at 100 Hz and 10 kHz
vir injr 0 dc 0 ac 1
er1 nr1 0 injr 0 -30
rr1 nr1 pr1 1k
cr1 pr1 0 1.5915u
er2 nr2 0 pr1 0 1
rr2 nr2 retr 1k
cr2 retr 0 15.915n

* ota: dc loop gain 1000, poles at 10 Hz, 100 Hz and 1 kHz, unstable
vio injo 0 dc 0 ac 1
eo1 no1 0 injo 0 -1000
ro1 no1 po1 1k
co1 po1 0 15.915u
eo2 no2 0 po1 0 1
ro2 no2 po2 1k
co2 po2 0 1.5915u
eo3 no3 0 po2 0 1
ro3 no3 reto 1k
co3 reto 0 159.15n

.control
set num_threads=1
ac dec 50 0.1 10meg
let t = -v(reta) / v(inja)
write stab_cfoa_a.raw t
write rld.raw t
let t = -v(retb) / v(injb)
write stab_cfoa_b.raw t
* with 1 V injected, -v(retr) is t, and write names this voltage vector v(t)
unlet t
let t = -v(retr)
write stab_rail_p.raw t
set filetype=ascii
let t = -v(reto) / v(injo)
write stab_ota.raw t
.endc

.end
