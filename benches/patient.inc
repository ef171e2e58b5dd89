* skin-electrode interface
.subckt electrode skin lead
r1 skin lead 51k
c1 skin lead 47n
.ends electrode

* body with two sensing electrodes, the right-leg path and mains coupling
* the electrode offset is split, +vos/2 on inp and -vos/2 on inn
.subckt patient inp inn rl body vos=0 vsig=0 fsig=10 vac=0
vhcp ep body sin({vos/2} {vsig/2} {fsig}) ac {vac/2} 0
vhcn en body sin({-vos/2} {-vsig/2} {fsig}) ac {vac/2} 180
xelp ep inp electrode
xeln en inn electrode
rprot rl rle 100k
xelr body rle electrode
cbody body 0 200p
vmains mains 0 sin(0 100 50)
cmains mains body 0.2p
.ends patient
