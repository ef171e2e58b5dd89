* channel core: two current-feedback amplifiers sharing one gain network

.subckt core vdd vss inp inn outp outn gain iba ibb i2a i2b
xa vdd vss inp vna outp iba i2a cfoa
xb vdd vss inn vnb outn ibb i2b cfoa
xg vdd vss outp vna vnb outn gain gain_net

* wire load estimates
cwna vna vss 40f                 ; inverting input to the gain array
cwnb vnb vss 40f
cwop outp vss 60f
cwon outn vss 60f
.ends core
