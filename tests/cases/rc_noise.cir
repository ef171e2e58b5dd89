* thermal noise of a 1 kohm resistor filtered by 1 uF, added to the input at unity gain

vin in 0 dc 0 ac 1
r1 a 0 1k
c1 a 0 1u
e1 out mid in 0 1
e2 mid 0 a 0 1

.control
set num_threads=1
noise v(out) vin dec 20 0.01 100meg
write noise.raw noise1.all noise2.all
.endc

.end
