* channel start-up from a supply ramp with the body at 0 v
.include cells/core.spice
.include cells/bias.spice
.include cells/rld.spice
.include benches/patient.inc

vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vref vrefs 0 dc 1.5 pwl(0 0 10u 1.5)
rvref vrefs vref 10k
iiref 0 iref dc 1u pwl(0 0 10u 1u)
riref iref 0 1g
criref iref 0 0.5p
vgain gains 0 dc {vdd} pwl(0 0 10u {vdd})
rgain gains gain 1k
* the channel's blocks at the top level, so that probes reach the drawn core's nets
xcore vdd 0 inp inn outp outn gain iba ibb i2a i2b core
xbias vdd 0 iref iba ibb ibr i2a i2b bias
xrld vdd 0 outp outn vref rld ibr rld
cwba iba 0 50f
cwbb ibb 0 50f
cwbr ibr 0 50f
cw2a i2a 0 50f
cw2b i2b 0 50f
cloadp outp 0 10p
cloadn outn 0 10p
xpatient inp inn rld body patient vos=150m

* final values come from a separate operating point at full supply, which must
* itself be a working one, and every trace must stay within 10 mv of it to the end
* the hint serves the operating point, and the transient starts from 0 v all the same
.nodeset v(body)=1.45 v(rld)=1.45 v(outp)=1.8 v(outn)=1.2 v(xcore.vna)=1.65 v(xcore.vnb)=1.35
.ic v(body)=0 v(rld)=0 v(outp)=0 v(outn)=0

.control
set num_threads=1
op
let body_f = v(body)
let outp_f = v(outp)
let outn_f = v(outn)
let vfpa_f = v(xcore.xa.vfp)
let vfna_f = v(xcore.xa.vfn)
let vfpb_f = v(xcore.xb.vfp)
let vfnb_f = v(xcore.xb.vfn)
let op_working = (body_f gt 1.25)*(body_f lt 1.75)*(outp_f gt 1.08)*(outp_f lt 1.92)*(outn_f gt 1.08)*(outn_f lt 1.92)
print op_working body_f outp_f outn_f

save v(body) v(outp) v(outn) v(xcore.xa.vfp) v(xcore.xa.vfn) v(xcore.xb.vfp) v(xcore.xb.vfn) v(xcore.vna) v(xcore.vnb)
tran 1u 5m 0 2u uic
let e1 = abs(v(body)-op1.body_f)
let e2 = abs(v(outp)-op1.outp_f)
let e3 = abs(v(outn)-op1.outn_f)
let e4 = abs(v(xcore.xa.vfp)-op1.vfpa_f)
let e5 = abs(v(xcore.xa.vfn)-op1.vfna_f)
let e6 = abs(v(xcore.xb.vfp)-op1.vfpb_f)
let e7 = abs(v(xcore.xb.vfn)-op1.vfnb_f)
let m1 = (e1+e2+abs(e1-e2))/2
let m2 = (e3+e4+abs(e3-e4))/2
let m3 = (e5+e6+abs(e5-e6))/2
let m4 = (m1+m2+abs(m1-m2))/2
let m5 = (m3+e7+abs(m3-e7))/2
let err = (m4+m5+abs(m4-m5))/2
meas tran t_last when err=0.01 fall=last
let n = length(err)
let err_end = err[n-1]
let settled = (err_end lt 0.01)*op1.op_working
let settle_us = settled*t_last*1e6 + (1-settled)*5000
let vcea = v(xcore.xa.vfp)-v(xcore.vna)
let vceb = v(xcore.xb.vfp)-v(xcore.vnb)
meas tran vcea_max max vcea
meas tran vceb_max max vceb
let q3_vce_max = (vcea_max+vceb_max+abs(vcea_max-vceb_max))/2
print settled settle_us q3_vce_max
.endc
.end
