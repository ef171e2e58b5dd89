* output sweep from 1.08 to 1.92 V at gain 2, with the margin of each output-follower source
.include cells/core.spice
.include benches/references.inc

vdd vdd 0 {vdd}
vgain gains 0 0
rgain gains gain 1k
xbias vdd 0 iref iba ibb ibr i2a i2b bias
xcore vdd 0 inp inn outp outn gain iba ibb i2a i2b core
cloadp outp 0 10p
cloadn outn 0 10p

* both outputs move 1.5 V + vd at gain 2, plus the common-mode offset of the pair
vd d 0 0
binp inp 0 v = 1.5+v(d)/2
binn inn 0 v = 1.5-v(d)/2

.control
set num_threads=1
save v(outp) v(outn)
+ @n.xcore.xa.xmioa.nsg13_hv_pmos[vds] @n.xcore.xa.xmioa.nsg13_hv_pmos[vdss]
+ @n.xcore.xa.xmioc.nsg13_hv_nmos[vds] @n.xcore.xa.xmioc.nsg13_hv_nmos[vdss]
+ @n.xcore.xb.xmioa.nsg13_hv_pmos[vds] @n.xcore.xb.xmioa.nsg13_hv_pmos[vdss]
+ @n.xcore.xb.xmioc.nsg13_hv_nmos[vds] @n.xcore.xb.xmioc.nsg13_hv_nmos[vdss]
dc vd -0.6 0.6 0.005

* margin is vds - vdsat of the sources feeding oa and oc, over the points where
* that amplifier's output lies within 1.08 to 1.92 V
let ina = (v(outp) ge 1.08)*(v(outp) le 1.92)
let inb = (v(outn) ge 1.08)*(v(outn) le 1.92)
let m1 = vecmin(@n.xcore.xa.xmioa.nsg13_hv_pmos[vds]-@n.xcore.xa.xmioa.nsg13_hv_pmos[vdss]+10*(1-ina))
let m2 = vecmin(@n.xcore.xa.xmioc.nsg13_hv_nmos[vds]-@n.xcore.xa.xmioc.nsg13_hv_nmos[vdss]+10*(1-ina))
let m3 = vecmin(@n.xcore.xb.xmioa.nsg13_hv_pmos[vds]-@n.xcore.xb.xmioa.nsg13_hv_pmos[vdss]+10*(1-inb))
let m4 = vecmin(@n.xcore.xb.xmioc.nsg13_hv_nmos[vds]-@n.xcore.xb.xmioc.nsg13_hv_nmos[vdss]+10*(1-inb))
let margin_oa = (m1+m3-abs(m1-m3))/2
let margin_oc = (m2+m4-abs(m2-m4))/2

* an output that cannot reach either end of the range fails the row
let reach_low = (vecmin(v(outp)) le 1.08)*(vecmin(v(outn)) le 1.08)
let reach_high = (vecmax(v(outp)) ge 1.92)*(vecmax(v(outn)) ge 1.92)
let reach = reach_low*reach_high
let m12 = (margin_oa+margin_oc-abs(margin_oa-margin_oc))/2
let source_margin = m12*reach-(1-reach)
print margin_oa margin_oc reach source_margin
.endc
.end
