* rail tracking, q3 collector-emitter voltage and output-pair current over an input sweep
.include cells/core.spice
.include benches/references.inc

vdd vdd 0 {vdd}
vgain gains 0 {vdd}
rgain gains gain 1k
xbias vdd 0 iref iba ibb ibr i2a i2b bias
xcore vdd 0 inp inn outp outn gain iba ibb i2a i2b core
cloadp outp 0 10p
cloadn outn 0 10p
vin ins 0 1.5
.csparam vtop={vdd}
rinp ins inp 51k
rinn ins inn 51k

.control
set num_threads=1
op
let iq_a = @n.xcore.xa.xm4.nsg13_hv_pmos[ids]*1e6
let iq_b = @n.xcore.xb.xm4.nsg13_hv_pmos[ids]*1e6
let iq_min_ua = (iq_a+iq_b-abs(iq_a-iq_b))/2
let iq_max_ua = (iq_a+iq_b+abs(iq_a-iq_b))/2
print iq_min_ua iq_max_ua

save v(xcore.xa.vfp) v(xcore.xa.vfn) v(xcore.xb.vfp) v(xcore.xb.vfn) v(xcore.vna) v(xcore.vnb) v(xcore.xa.nsp) v(xcore.xa.nsn) v(xcore.xb.nsp) v(xcore.xb.nsn) v(inp)
* 5 mv steps: at 3.0 v and 0 c (sf and fs) 10 mv steps lost the sweep where the input
* clamp takes over, near 2.4 v
dc vin 0 $&vtop 0.005
let tpa = deriv(v(xcore.xa.vfp))
let tna = deriv(v(xcore.xa.vfn))
let tpb = deriv(v(xcore.xb.vfp))
let tnb = deriv(v(xcore.xb.vfn))
meas dc tpa_min min tpa from=1.25 to=1.75
meas dc tna_min min tna from=1.25 to=1.75
meas dc tpb_min min tpb from=1.25 to=1.75
meas dc tnb_min min tnb from=1.25 to=1.75
let track_p = (tpa_min+tpb_min-abs(tpa_min-tpb_min))/2
let track_n = (tna_min+tnb_min-abs(tna_min-tnb_min))/2

let vcea = v(xcore.xa.vfp)-v(xcore.vna)
let vceb = v(xcore.xb.vfp)-v(xcore.vnb)
meas dc vcea_max max vcea
meas dc vceb_max max vceb
meas dc vcea_track_min min vcea from=1.25 to=1.75
meas dc vcea_track_max max vcea from=1.25 to=1.75
let q3_vce_max = (vcea_max+vceb_max+abs(vcea_max-vceb_max))/2

let spa = v(xcore.xa.vfp)-v(xcore.xa.nsp)
let sna = v(xcore.xa.nsn)-v(xcore.xa.vfn)
meas dc sense_p_min min spa from=1.25 to=1.75
meas dc sense_n_min min sna from=1.25 to=1.75
print track_p track_n q3_vce_max
.endc
.end
