* leaf cells, with resistors standing in for the kit's 3.3 v mos

.subckt sg13_hv_nmos d g s b w=1u l=1u ng=1
rd d b 1g
rg g b 1g
rs s b 1g
.ends sg13_hv_nmos

.subckt sg13_hv_pmos d g s b w=1u l=1u ng=1
rd d b 1g
rg g b 1g
rs s b 1g
.ends sg13_hv_pmos

.subckt cell hi in lo well
rmid1 hi mid 1k
rmid2 mid lo 1k                  ; mid at (hi + lo) / 2
xmn hi in mid gnd sg13_hv_nmos w=2u l=1u
XMP lo mid
+ in well SG13_HV_PMOS w = 4u l = 1u ng = 2
.ends cell
