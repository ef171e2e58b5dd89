* ecg input channel: core, right-leg drive and bias

.subckt channel vdd vss inp inn outp outn gain vref iref rld
xcore vdd vss inp inn outp outn gain iba ibb i2a i2b core
xbias vdd vss iref iba ibb ibr i2a i2b bias
xrld vdd vss outp outn vref rld ibr rld
.ends channel
