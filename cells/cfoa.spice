* current-feedback amplifier with floating diamond input stage

.subckt cfoa vdd vss vp vn out ib i2

* n reference, 0.5u from ib
xrnb ib nbq vss rhigh w=0.5u l=110u b=0          ; sets 0.15 V on every n mirror
xmnbc nbq ib nbx vss sg13_hv_nmos w=5u l=2u
xmnb nbx nbq nbs vss sg13_hv_nmos w=5u l=10u      ; two 0.25u units, long for matching
xrnbs nbs vss vss rhigh w=0.5u l=110u b=0          ; 0.15 V degeneration on every mirror unit

* n mirror outputs
xmisp nx1 nbq ns1 vss sg13_hv_nmos w=5u l=20u   ; vfp sense current 0.25u
xrisp ns1 vss vss rhigh w=0.5u l=440u b=0          ; 0.3 V, the sense currents reach the z node
xmispc nsp ib nx1 vss sg13_hv_nmos w=2.5u l=2u
xmilsn nx2 nbq ns2 vss sg13_hv_nmos w=10u l=10u   ; vfn level shift 1u, drives the pass and copy gates
xrilsn ns2 vss vss rhigh w=0.5u l=55u b=0
xmilsnc gpn ib nx2 vss sg13_hv_nmos w=10u l=2u
xmipr nx3 nbq ns3 vss sg13_hv_nmos w=5u l=10u     ; p reference 0.5u
xripr ns3 vss vss rhigh w=0.5u l=110u b=0
xmiprc pbp ib nx3 vss sg13_hv_nmos w=5u l=2u
xmoap px7 nbq ns7 vss sg13_hv_nmos w=5u l=20u    ; 0.25u into the oa source's reference
xroap ns7 vss vss rhigh w=0.5u l=440u b=0
xmoapc oar ib px7 vss sg13_hv_nmos w=2.5u l=2u
xmioc oc ocr vss vss sg13_hv_nmos w=40u l=2u ng=4  ; oc source 0.5u, weak inversion for headroom at low outputs

* p reference, 0.5u pulled from pbp
xrpb pbq pbp vss rhigh w=0.5u l=110u b=0
xmpbc pbq pbp pbx vdd sg13_hv_pmos w=10u l=2u
xmpb pbx pbq pbs vdd sg13_hv_pmos w=10u l=10u
xrpbs vdd pbs vss rhigh w=0.5u l=110u b=0

* p mirror outputs
xmisn px1 pbq ps1 vdd sg13_hv_pmos w=5u l=10u     ; vfn sense current 0.25u
xrisn vdd ps1 vss rhigh w=0.5u l=440u b=0
xmisnc nsn pbp px1 vdd sg13_hv_pmos w=5u l=2u
xmilsp px2 pbq ps2 vdd sg13_hv_pmos w=20u l=10u ng=2 ; vfp level shift 1u, drives the pass and copy gates
xrilsp vdd ps2 vss rhigh w=0.5u l=55u b=0
xmilspc gpp pbp px2 vdd sg13_hv_pmos w=20u l=2u ng=2
xmocp px8 pbq ps8 vdd sg13_hv_pmos w=5u l=10u    ; 0.25u into the oc source's reference
xrocp vdd ps8 vss rhigh w=0.5u l=440u b=0
xmocpc ocr pbp px8 vdd sg13_hv_pmos w=5u l=2u
xmocd ocr ocr vss vss sg13_hv_nmos w=20u l=2u ng=2    ; oc source reference
xmoad oar oar vdd vdd sg13_hv_pmos w=40u l=2u ng=4 ; oa source reference
xmioa oa oar vdd vdd sg13_hv_pmos w=80u l=2u ng=8  ; oa source 0.5u, weak inversion for headroom at high outputs

* replica current for the m2 sink, from i2
xrq i2 nqq vss rhigh w=0.5u l=110u b=0
xmqc nqq i2 nqx vss sg13_hv_nmos w=5u l=2u
xmq nqx nqq nqs vss sg13_hv_nmos w=10u l=20u
xrqs nqs vss vss rhigh w=0.5u l=110u b=0
xmi2 nx4 nqq ns4 vss sg13_hv_nmos w=10u l=20u      ; m2 sink, 1:1 with i2
xri2 ns4 vss vss rhigh w=0.5u l=110u b=0
xmi2c g4 i2 nx4 vss sg13_hv_nmos w=5u l=2u
xmiqp nx5 nqq ns5 vss sg13_hv_nmos w=10u l=20u     ; pulls the balancing reference
xriqp ns5 vss vss rhigh w=0.5u l=110u b=0
xmiqpc pqp i2 nx5 vss sg13_hv_nmos w=5u l=2u
xrpq pqq pqp vss rhigh w=0.5u l=110u b=0
xmpqc pqq pqp pqx vdd sg13_hv_pmos w=10u l=2u
xmpq pqx pqq pqs vdd sg13_hv_pmos w=10u l=10u
xrpqs vdd pqs vss rhigh w=0.5u l=110u b=0
xmibal px3 pqq ps3 vdd sg13_hv_pmos w=10u l=10u   ; returns the m2 current into vfn
xribal vdd ps3 vss rhigh w=0.5u l=110u b=0
xmibalc ibh pqp px3 vdd sg13_hv_pmos w=10u l=2u
xmibalh vfn vss ibh vdd sg13_hv_pmos w=10u l=2u    ; gate at vss, ibh stays a vtp above vss when vfn is held there

* input protection
* An electrode at a rail, or the body driven past one, would put the whole supply
* between vp and the rails' nodes. The diamond's input vi is held about 0.3 V inside
* each rail, and the series resistor limits the clamp current to about 10 uA.
xrin vp vi vss rppd w=1u l=97.175u                ; 25k, one unit of the gain network; 100k cost the rail loops 9 degrees
xmicn hi vcl vi vss sg13_hv_nmos w=10u l=1u        ; holds vi above vcl - vtn
xmicp lo vch vi vdd sg13_hv_pmos w=20u l=1u ng=2   ; holds vi below vch + vtp, two fingers for the well ties
xmclp px9 pbq ps9 vdd sg13_hv_pmos w=5u l=10u     ; 0.25u into the low clamp reference
xrclp vdd ps9 vss rhigh w=0.5u l=440u b=0
xmclpc vcl pbp px9 vdd sg13_hv_pmos w=5u l=2u
xmcl1 vcl vcl cl1 vss sg13_hv_nmos w=4u l=2u       ; two vgs, tracks the clamp device
xmcl2 cl1 cl1 vss vss sg13_hv_nmos w=4u l=2u
xmchn nx9 nbq ns9 vss sg13_hv_nmos w=5u l=20u     ; 0.25u from the high clamp reference
xrchn ns9 vss vss rhigh w=0.5u l=440u b=0
xmchnc vch ib nx9 vss sg13_hv_nmos w=2.5u l=2u
xmch1 ch1 ch1 vdd vdd sg13_hv_pmos w=8u l=2u       ; two vsg below vdd
xmch2 vch vch ch1 ch1 sg13_hv_pmos w=8u l=2u

* sense drain limits, so that neither sense chain spans the supply
xmnpl hi ib nsp vss sg13_hv_nmos w=4u l=2u         ; nsp above ib - vtn, off while tracking
xmnnl lo pbp nsn vdd sg13_hv_pmos w=4u l=2u        ; nsn below pbp + vtp, off while tracking

* limit and clamp currents return through a diode on each side
* so that no limit device spans the supply while it conducts
* The two diodes carry a standing 1u through 2.4 Mohm between them. Without it
* hi and lo floated, wiring coupled to the gain drive kicked them past the rails,
* and the operating points of the loop benches failed at the cold corners.
xmhi hi hi vdd vdd sg13_hv_pmos w=2u l=2u
xrhl1 hi hl vss rhigh w=0.5u l=440u b=0
xrhl2 hl lo vss rhigh w=0.5u l=440u b=0
xmlo lo lo vss vss sg13_hv_nmos w=1u l=2u
xchi hi vdd cap_cmim w=32u l=32u
xclo lo vss cap_cmim w=32u l=32u

* bias precharge
* At a supply ramp of a few microseconds the 0.5u references charge their gate
* loads for 5 to 15 us, and every cascode between a bias line and the far rail
* then sees the whole supply. Each line gets a capacitor to the rail opposite its
* diode, so that the ramp itself brings it near its operating point.
xcpib ib vdd cap_cmim w=18u l=18u                 ; 0.5 pF each
xcppb pbp vss cap_cmim w=18u l=18u
xcpi2 i2 vdd cap_cmim w=18u l=18u
xcppq pqp vss cap_cmim w=18u l=18u
xcpoa oar vss cap_cmim w=18u l=18u
xcpoc ocr vdd cap_cmim w=18u l=18u

* diamond buffer
xmb1 b1 vi b1x vfp sg13_hv_pmos w=28u l=20u       ; m1 bias, 1.4x the vfp sense device: iq 1.2x, so ri ~ n vt / ((1 + n) iq) holds the gain-4 bandwidth hot
xmb1s b1x vi vfp vfp sg13_hv_pmos w=28u l=20u      ; stacked, 1120 um2, above the sense device's area for flicker noise
xm1 vfn vi b1 b1 sg13_hv_pmos w=56u l=14u ng=4    ; 784 um2 for flicker noise, W/L 4 keeps IQ at slow
xq3a vfp b1 vn vss npn13G2 selft=0                ; four instances for independent mismatch
xq3b vfp b1 vn vss npn13G2 selft=0                ; selft off: uW dissipation heats by mK
xq3c vfp b1 vn vss npn13G2 selft=0
xq3d vfp b1 vn vss npn13G2 selft=0
xm2 vfp vi m2x g4 sg13_hv_nmos w=20u l=20u        ; isolated well, vgs matches q3 vbe via the replica
xm2s m2x vi g4 g4 sg13_hv_nmos w=20u l=20u        ; stacked, 800 um2 for flicker noise
xm4 vfn g4 vn vn sg13_hv_pmos w=80u l=10u ng=8    ; twice m1, iq = 2 * i1

* q3 clamp, two vbe from vfp to vn
xqc1a vfp vfp cl vss npn13G2 selft=0                ; four in parallel, 65 mV lower at 0 C for q3 at start-up
xqc1b vfp vfp cl vss npn13G2 selft=0
xqc1c vfp vfp cl vss npn13G2 selft=0
xqc1d vfp vfp cl vss npn13G2 selft=0
xqc2a cl cl vn vss npn13G2 selft=0
xqc2b cl cl vn vss npn13G2 selft=0
xqc2c cl cl vn vss npn13G2 selft=0
xqc2d cl cl vn vss npn13G2 selft=0

* vfp rail loop
xmsp nsp vi spx vfp sg13_hv_pmos w=20u l=20u      ; sense, vf about 0.9 V at 0.25u
xmsps spx vi vfp vfp sg13_hv_pmos w=20u l=20u
xmlsp lsx nsp gpp gpp sg13_hv_pmos w=2u l=10u     ; level shift, one more vsg
xmlspc vss vss lsx lsx sg13_hv_pmos w=10u l=2u     ; drain held a vtp above vss when gpp is at vdd
xrpp vdd spp vss rppd w=0.5u l=154u b=0           ; 80k degeneration
xmpp vfp gpp spp vdd sg13_hv_pmos w=80u l=10u ng=8 ; pass, 800 um2 for flicker noise
xrcp vdd scp vss rppd w=0.5u l=154u b=0
xmcp zcp gpp scp vdd sg13_hv_pmos w=80u l=10u ng=8 ; copy of the pass device
xmcpc z dp zcp zcp sg13_hv_pmos w=14u l=10u       ; floating cascode, holds copy drain at vfp

* vfn rail loop
xmsn nsn vi vfn vfn sg13_hv_nmos w=1u l=10u       ; sense, isolated well
xmlsn vdd nsn gpn gpn sg13_hv_nmos w=2u l=10u     ; level shift
xrpn spn vss vss rppd w=0.5u l=288u b=0
xmpn vfn gpn spn vss sg13_hv_nmos w=40u l=10u ng=4 ; pass, 400 um2
xrcn scn vss vss rppd w=0.5u l=288u b=0
xmcn zcn gpn scn vss sg13_hv_nmos w=40u l=10u ng=4 ; copy of the pass device
xmcnc z dn zcn zcn sg13_hv_nmos w=5.6u l=10u      ; floating cascode, isolated well

* copy cascode gates, at vp while tracking
* they come from the rails, not vp, so a rail saturating at an input near vdd
* or vss keeps its copy cascode on and the output moves with the input
xmdp dp dp dpx vfp sg13_hv_pmos w=3u l=10u        ; vfp sense replica at 0.3 of its current
xmdps dpx dp vfp vfp sg13_hv_pmos w=3u l=10u
xmdpi dp vi vfn vfn sg13_hv_nmos w=0.3u l=10u     ; vfn sense mirror, current stays between the rails
xmdn dn dn vfn vfn sg13_hv_nmos w=0.3u l=10u      ; vfn sense replica at 0.3 of its current
xmdni dn vi dnx vfp sg13_hv_pmos w=3u l=10u       ; vfp sense mirror
xmdnis dnx vi vfp vfp sg13_hv_pmos w=3u l=10u

* rail loop compensation and bootstrap
xrzp nsp ccp vss rppd w=0.5u l=96u b=0            ; 50k zero near the crossover
xccp ccp vss cap_cmim w=48.2u l=48.2u             ; 7 pF dominant pole in two halves, margin for the slower z loop
xccpd ccp vdd cap_cmim w=48.2u l=48.2u                ; half to vdd, so nsp starts mid-supply at power-up
xrzn nsn ccn vss rppd w=0.5u l=96u b=0
xccn1 ccn vss cap_cmim w=68.4u l=68.4u                ; 14 pF in two units, the vfn loop has three times the gain
xccn2 ccn vdd cap_cmim w=68.4u l=68.4u                ; to vdd, so nsn starts mid-supply at power-up
xcbp vfp vp cap_cmim w=26u l=26u                  ; rails follow vp above the loop bandwidth, from the pin side of rin
xcbn vp vfn cap_cmim w=26u l=26u

* z node
xcz1 z vss cap_cmim w=76u l=76u               ; 26 pF in three units (MIM.g), keeps the current-feedback
xcz2 z vss cap_cmim w=76u l=76u                   ; loop below the rail loops with Rf at 150 k
xcz3 z vss cap_cmim w=76u l=76u

* class-ab output follower
xmpo1 opc z oa oa sg13_hv_pmos w=2u l=2u
xmno1 onc z oc oc sg13_hv_nmos w=1u l=2u
xmpo1c vss ocr opc opc sg13_hv_pmos w=2u l=2u     ; drain cascode, z at vdd no longer spans the supply
xmno1c vdd oar onc onc sg13_hv_nmos w=1u l=2u     ; drain cascode, z at vss no longer spans the supply; own well for headroom
xmno2 vdd oa out out sg13_hv_nmos w=4u l=2u ng=4  ; 4x no1, 1u quiescent
xmpo2 vss oc out out sg13_hv_pmos w=8u l=2u ng=4  ; 4x po1

.ends cfoa
