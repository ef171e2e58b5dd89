* ecg input channel: core, right-leg drive and bias

.subckt channel vdd vss inp inn outp outn gain vref iref rld
xcore vdd vss inp inn outp outn gain iba ibb i2a i2b core
xbias vdd vss iref iba ibb ibr i2a i2b bias
xrld vdd vss outp outn vref rld ibr rld

* wire load estimates
cwba iba vss 50f                 ; bias lines across the die
cwbb ibb vss 50f
cwbr ibr vss 50f
cw2a i2a vss 50f
cw2b i2b vss 50f
.ends channel
