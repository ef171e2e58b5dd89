* channel model: two Verilog-A current-feedback amplifiers (model/cfoa.va) around
* the gain network's own cell, and the right-leg loop with its cell's resistors and
* capacitors about a behavioural OTA. Load the compiled model first, with
* `pre_osdi cfoa.osdi` in the deck's .control section.

.model turmic_cfoa_va turmic_cfoa

* the core: amplifier a takes +kcm and amplifier b -kcm, so the common-mode-to-
* differential gain of the pair is 2 G kcm
.subckt core_model vdd vss inp inn outp outn gain rz=1g cz=21p ri=30k li=0 ro=20k kcm=0
na inp vna outp vss turmic_cfoa_va rz={rz} cz={cz} ri={ri} li={li} ro={ro} kcm={kcm}
nb inn vnb outn vss turmic_cfoa_va rz={rz} cz={cz} ri={ri} li={li} ro={ro} kcm={-kcm}
xg vdd vss outp vna vnb outn gain gain_net
.ends core_model

* right-leg loop: the averaging resistors and integrating capacitors of the right-leg
* cell, about an OTA held at its design values (80 dB, 60 kHz unity gain), which are
* not extracted from the transistors
.subckt rld_model vdd vss outp outn vref rld
xrp1 outp rp1 vss rhigh w=0.5u l=771u
xrp2 rp1 rp2 vss rhigh w=0.5u l=771u
xrp3 rp2 rp3 vss rhigh w=0.5u l=771u
xrp4 rp3 inv vss rhigh w=0.5u l=771u
xrn1 outn rn1 vss rhigh w=0.5u l=771u
xrn2 rn1 rn2 vss rhigh w=0.5u l=771u
xrn3 rn2 rn3 vss rhigh w=0.5u l=771u
xrn4 rn3 inv vss rhigh w=0.5u l=771u
xci1 rld inv cap_cmim w=71.8u l=71.8u
xci2 rld inv cap_cmim w=71.8u l=71.8u
gota vref p vref inv 1u       ; 1 uS into 10 GOhm: 80 dB
rota p vref 10g
cota p vref 2.65p             ; 1 uS / (2 pi 2.65 pF): 60 kHz
eout rld vss p vss 1
.ends rld_model

.subckt channel_model vdd vss inp inn outp outn gain vref rld rz=1g cz=21p ri=30k li=0 ro=20k kcm=0
xcore vdd vss inp inn outp outn gain core_model rz={rz} cz={cz} ri={ri} li={li} ro={ro} kcm={kcm}
xrld vdd vss outp outn vref rld rld_model
.ends channel_model
