* 30 s record of the channel model: drifting electrode offset and 50 Hz mains, right leg closed
* Run by scripts/record.py in a folder of its own, which holds the corner's header,
* the model parameters of that corner (params.inc), the compiled model (cfoa.osdi)
* and case.inc with the gain pin level (gainv), the offset's peak (vspan) and the
* common-mode share (kcmcase), either params.inc's kcm or that of the worst mismatch sample.
.include header.spice
.include params.inc
.include case.inc
.include cells/gain_net.spice
.include model/channel.spice
.include benches/patient.inc

vdd vdd 0 {vdd}
vgain gains 0 {gainv}
rgain gains gain 1k
vref vrefs 0 1.5
rvref vrefs vref 10k
xdut vdd 0 inp inn outp outn gain vref rld channel_model rz={rz} cz={cz} ri={ri} li={li} ro={ro} kcm={kcmcase}
cloadp outp 0 10p
cloadn outn 0 10p

* electrodes: the offset vos is split, +vos/2 on inp and -vos/2 on inn, and drifts
* from -vspan to +vspan and back over 30 s; a 1 mV 10 Hz differential signal rides on it
vop ep1 body pwl(0 {-vspan/2} 15 {vspan/2} 30 {-vspan/2})
von en1 body pwl(0 {vspan/2} 15 {-vspan/2} 30 {vspan/2})
vsp ep ep1 sin(0 0.5m 10)
vsn en en1 sin(0 -0.5m 10)
xelp ep inp electrode
xeln en en2 electrode

* electrode imbalance: 51 kOhm || 47 nF more in the inn lead
rimb en2 inn 51k
cimb en2 inn 47n

* right leg and body, with 100 V of 50 Hz mains coupled through 0.2 pF
rprot rld rle 100k
xelr body rle electrode
cbody body 0 200p
vmains mains 0 sin(0 100 50)
cmains mains body 0.2p

.nodeset v(body)=1.5 v(rld)=1.5 v(outp)=1.5 v(outn)=1.5
.control
pre_osdi cfoa.osdi
set num_threads=1
save v(outp) v(outn) v(rld) v(body) v(inp) v(inn)
tran 100u 30 0 100u
write record.raw v(outp) v(outn) v(rld) v(body) v(inp) v(inn)
.endc
.end
