* channel core: two current-feedback amplifiers sharing one gain network

.subckt core vdd vss inp inn outp outn gain iba ibb i2a i2b
xa vdd vss inp vna outp iba i2a cfoa
xb vdd vss inn vnb outn ibb i2b cfoa
xg vdd vss outp vna vnb outn gain gain_net

.ends core
