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

* final values come from the end of this transient, after a last millisecond in
* which every trace must hold within 5 mv, and must lie in the working window;
* settling is the last time that any trace leaves 10 mv of its final value
.ic v(body)=0 v(rld)=0 v(outp)=0 v(outn)=0

.control
set num_threads=1
save v(body) v(outp) v(outn) v(xcore.xa.vfp) v(xcore.xa.vfn) v(xcore.xb.vfp) v(xcore.xb.vfn) v(xcore.vna) v(xcore.vnb)
tran 1u 6m 0 2u uic
let n = length(time)
let body_f = v(body)[n-1]
let outp_f = v(outp)[n-1]
let outn_f = v(outn)[n-1]
let vfpa_f = v(xcore.xa.vfp)[n-1]
let vfna_f = v(xcore.xa.vfn)[n-1]
let vfpb_f = v(xcore.xb.vfp)[n-1]
let vfnb_f = v(xcore.xb.vfn)[n-1]
let working = (body_f gt 1.25)*(body_f lt 1.75)*(outp_f gt 1.08)*(outp_f lt 1.92)*(outn_f gt 1.08)*(outn_f lt 1.92)
let e1 = abs(v(body)-body_f)
let e2 = abs(v(outp)-outp_f)
let e3 = abs(v(outn)-outn_f)
let e4 = abs(v(xcore.xa.vfp)-vfpa_f)
let e5 = abs(v(xcore.xa.vfn)-vfna_f)
let e6 = abs(v(xcore.xb.vfp)-vfpb_f)
let e7 = abs(v(xcore.xb.vfn)-vfnb_f)
let m1 = (e1+e2+abs(e1-e2))/2
let m2 = (e3+e4+abs(e3-e4))/2
let m3 = (e5+e6+abs(e5-e6))/2
let m4 = (m1+m2+abs(m1-m2))/2
let m5 = (m3+e7+abs(m3-e7))/2
let err = (m4+m5+abs(m4-m5))/2
meas tran hold_err max err from=5m to=6m
let hold_mv = 1000*hold_err
meas tran t_last when err=0.01 fall=last
let settled = (hold_mv lt 5)*working
let settle_us = settled*t_last*1e6 + (1-settled)*6000
let vcea = v(xcore.xa.vfp)-v(xcore.vna)
let vceb = v(xcore.xb.vfp)-v(xcore.vnb)
meas tran vcea_max max vcea
meas tran vceb_max max vceb
let q3_vce_max = (vcea_max+vceb_max+abs(vcea_max-vceb_max))/2
print working body_f outp_f outn_f hold_mv settled settle_us q3_vce_max
.endc
.end
