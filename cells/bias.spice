* bias mirror network with output-pair replica

.subckt bias vdd vss iref iba ibb ibr i2a i2b

* n reference, 1u from iref
xrnr iref nrq vss rhigh w=0.5u l=55u b=0          ; 0.15 V across the n mirror devices
xmnrc nrq iref nrx vss sg13_hv_nmos w=10u l=2u
xmnr nrx nrq nrs vss sg13_hv_nmos w=10u l=10u     ; four 0.25u units
xrnrs nrs vss vss rhigh w=0.5u l=55u b=0           ; 0.15 V degeneration on every mirror unit

* p reference, 0.5u
xmnp nx1 nrq nps vss sg13_hv_nmos w=5u l=10u
xrnps nps vss vss rhigh w=0.5u l=110u b=0
xmnpc prp iref nx1 vss sg13_hv_nmos w=5u l=2u
xrpr prq prp vss rhigh w=0.5u l=110u b=0
xmprc prq prp prx vdd sg13_hv_pmos w=10u l=2u
xmpr prx prq prs vdd sg13_hv_pmos w=10u l=10u
xrprs vdd prs vss rhigh w=0.5u l=110u b=0

* block currents, 0.5u each into the blocks' n references
xmoa px1 prq pas vdd sg13_hv_pmos w=10u l=10u
xroa1 vdd pa1 vss rhigh w=0.5u l=55u b=0         ; two units, interleaved with xrob's
xroa2 pa1 pas vss rhigh w=0.5u l=55u b=0
xmoac ha prp px1 vdd sg13_hv_pmos w=10u l=2u
xmoah iba vss ha vdd sg13_hv_pmos w=10u l=2u     ; gate at vss keeps ha a vtp above vss while iba starts low
xmob px2 prq pbs vdd sg13_hv_pmos w=10u l=10u
xrob1 vdd pb1 vss rhigh w=0.5u l=55u b=0
xrob2 pb1 pbs vss rhigh w=0.5u l=55u b=0
xmobc hb prp px2 vdd sg13_hv_pmos w=10u l=2u
xmobh ibb vss hb vdd sg13_hv_pmos w=10u l=2u
xmor px3 prq prr vdd sg13_hv_pmos w=10u l=10u
xror vdd prr vss rhigh w=0.5u l=110u b=0
xmorc hr prp px3 vdd sg13_hv_pmos w=10u l=2u
xmorh ibr vss hr vdd sg13_hv_pmos w=10u l=2u

* output-pair replica: one q3 instance at iq/4 and an m2 copy at its vbe
xmoq px4 prq pqs vdd sg13_hv_pmos w=2.5u l=10u    ; 0.125u, one q3 instance's share
xroq1 vdd pq1 vss rhigh w=0.5u l=110u b=0         ; 440u in four units, each fits the block's width
xroq2 pq1 pq2 vss rhigh w=0.5u l=110u b=0
xroq3 pq2 pq3 vss rhigh w=0.5u l=110u b=0
xroq4 pq3 pqs vss rhigh w=0.5u l=110u b=0
xmoqc hq prp px4 vdd sg13_hv_pmos w=2.5u l=2u
xmoqh qr vss hq vdd sg13_hv_pmos w=2.5u l=2u
xqr qr qr vss vss npn13G2 selft=0                  ; selft off: uW dissipation heats by mK
xcpqr qr vdd cap_cmim w=18u l=18u                 ; precharge; without it i2a lagged the 2 us ramp by about 15 us
xmr2h r2d vdd hn vss sg13_hv_nmos w=10u l=2u      ; gate at vdd keeps hn a vtn below vdd while qr starts low
xmr2 hn qr r2m vss sg13_hv_nmos w=20u l=20u        ; same size and stack as m2
xmr2s r2m qr vss vss sg13_hv_nmos w=20u l=20u
xrr2 r2q r2d vss rhigh w=0.5u l=110u b=0
xmr2pc r2q r2d r2x vdd sg13_hv_pmos w=10u l=2u
xmr2p r2x r2q r2p vdd sg13_hv_pmos w=10u l=10u
xrr2p1 vdd r2p1 vss rhigh w=0.5u l=110u b=0       ; degeneration for flicker noise of the m2 replica outputs, in four units
xrr2p2 r2p1 r2p2 vss rhigh w=0.5u l=110u b=0
xrr2p3 r2p2 r2p3 vss rhigh w=0.5u l=110u b=0
xrr2p4 r2p3 r2p vss rhigh w=0.5u l=110u b=0
xmo2a px5 r2q p2a vdd sg13_hv_pmos w=10u l=10u
xro2a1 vdd p2a1 vss rhigh w=0.5u l=55u b=0        ; eight units, interleaved with xro2b's
xro2a2 p2a1 p2a2 vss rhigh w=0.5u l=55u b=0
xro2a3 p2a2 p2a3 vss rhigh w=0.5u l=55u b=0
xro2a4 p2a3 p2a4 vss rhigh w=0.5u l=55u b=0
xro2a5 p2a4 p2a5 vss rhigh w=0.5u l=55u b=0
xro2a6 p2a5 p2a6 vss rhigh w=0.5u l=55u b=0
xro2a7 p2a6 p2a7 vss rhigh w=0.5u l=55u b=0
xro2a8 p2a7 p2a vss rhigh w=0.5u l=55u b=0
xmo2ac h2a r2d px5 vdd sg13_hv_pmos w=10u l=2u
xmo2ah i2a vss h2a vdd sg13_hv_pmos w=10u l=2u
xmo2b px6 r2q p2b vdd sg13_hv_pmos w=10u l=10u
xro2b1 vdd p2b1 vss rhigh w=0.5u l=55u b=0
xro2b2 p2b1 p2b2 vss rhigh w=0.5u l=55u b=0
xro2b3 p2b2 p2b3 vss rhigh w=0.5u l=55u b=0
xro2b4 p2b3 p2b4 vss rhigh w=0.5u l=55u b=0
xro2b5 p2b4 p2b5 vss rhigh w=0.5u l=55u b=0
xro2b6 p2b5 p2b6 vss rhigh w=0.5u l=55u b=0
xro2b7 p2b6 p2b7 vss rhigh w=0.5u l=55u b=0
xro2b8 p2b7 p2b vss rhigh w=0.5u l=55u b=0
xmo2bc h2b r2d px6 vdd sg13_hv_pmos w=10u l=2u
xmo2bh i2b vss h2b vdd sg13_hv_pmos w=10u l=2u
.ends bias
