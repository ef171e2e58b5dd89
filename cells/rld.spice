.subckt rld vdd vss outp outn vref rld ib

* bias reference
* The ib pin sits two gate-source drops above vss (1.35 to 1.7 v over the
* corners) because xmbc also biases the class-ab control.
xmbc ib ib nb vss sg13_hv_nmos w=4u l=2u ng=1 ; wide, keeps the pin low
xcpib ib vdd cap_cmim w=8u l=8u ; precharge at a fast supply ramp, 0.1 pF
xmb nb nb vss vss sg13_hv_nmos w=2u l=4u ng=2 ; two mirror units at 0.5 ua
xmt tail nb vss vss sg13_hv_nmos w=1u l=4u ng=1 ; one unit, 0.25 ua tail
xmr bp nb vss vss sg13_hv_nmos w=1u l=8u ng=1 ; double length, 0.125 ua

* input pair
xm1 mir inv tail vss sg13_hv_nmos w=4u l=2u ng=1 ; weak inversion, low offset
xm2 xp vref tail vss sg13_hv_nmos w=4u l=2u ng=1 ; weak inversion, low offset
xm3 mir mir vdd vdd sg13_hv_pmos w=2u l=4u ng=1 ; long for mirror accuracy
xm4 xp mir vdd vdd sg13_hv_pmos w=2u l=4u ng=1 ; long for mirror accuracy

* class-ab control
* xmfp and xmfn hold xp and xn a translinear distance apart. Each device
* runs at the current density of its partner in the reference stacks, so
* the output idles near 0.7 ua and either side can still drive several microamps.
xmp1 bp1 bp1 vdd vdd sg13_hv_pmos w=1u l=4u ng=1 ; density of xm5
xmp2 bp bp bp1 bp1 sg13_hv_pmos w=4u l=4u ng=1 ; density of xmfp
xma xp bp1 vdd vdd sg13_hv_pmos w=1u l=4u ng=1 ; 0.125 ua control current
xmfp xn bp xp xp sg13_hv_pmos w=2u l=4u ng=1 ; about half the control current
xmfn xp ib xn vss sg13_hv_nmos w=1u l=4u ng=1 ; density of xmbc
xman xn nb vss vss sg13_hv_nmos w=1u l=8u ng=1 ; double length, 0.125 ua

* drive limits
* With the body pulled to a rail the integrator drives xp or xn to the other one.
* Each is held about a threshold inside it, so that the output pair and the
* devices on xp and xn never see the whole supply.
xmlp vss bp xn xn sg13_hv_pmos w=1u l=4u ng=1 ; xn below bp + vtp, off in normal use
xmln vdd ib xp vss sg13_hv_nmos w=1u l=4u ng=1 ; xp above ib - vtn, off in normal use

* output stage
* cascodes on both sides, since the right-leg output reaches either rail with the body
xm5 pc xp vdd vdd sg13_hv_pmos w=5.2u l=4u ng=1 ; 0.7 ua idle
xm5c rld bp pc pc sg13_hv_pmos w=10.4u l=4u ng=1 ; twice xm5, keeps xm5 in saturation
xm8c rld ib nc vss sg13_hv_nmos w=5.2u l=4u ng=1 ; twice xm8, keeps xm8 in saturation
xm8 nc xn vss vss sg13_hv_nmos w=2.6u l=4u ng=1 ; density of xmb

* miller compensation
xcc xp rld cap_cmim w=52u l=52u ; 4 pf, unity gain near 60 khz

* averaging resistors
xrp1 outp rp1 vss rhigh w=0.5u l=771u ; 2.5 megohm segments
xrp2 rp1 rp2 vss rhigh w=0.5u l=771u
xrp3 rp2 rp3 vss rhigh w=0.5u l=771u
xrp4 rp3 inv vss rhigh w=0.5u l=771u
xrn1 outn rn1 vss rhigh w=0.5u l=771u
xrn2 rn1 rn2 vss rhigh w=0.5u l=771u
xrn3 rn2 rn3 vss rhigh w=0.5u l=771u
xrn4 rn3 inv vss rhigh w=0.5u l=771u

* integrator
* The loop crosses over near 2/(r c) with r the value of one leg. The rhigh
* corners and temperature coefficient move it by -30 % and +55 %, so keep
* the r c product when resizing.
xci1 rld inv cap_cmim w=71.8u l=71.8u ; 7.7 pf, two for 15.5 pf
xci2 rld inv cap_cmim w=71.8u l=71.8u

.ends rld
