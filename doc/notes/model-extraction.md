# Model extraction

The figures on this page are from the model bench (`signoff sim signoff/turmic.toml model --corner typ`) on the extracted core, and from scratch runs of that bench on copies of the project, named where they appear.

## Failure 1: ri from the -3 dB frequencies
The first cut read ri from the two -3 dB frequencies with 25 and 50 kOhm added at the inverting inputs, through equation 39 of Tammam, Hayatleh, Barker and Terzopoulos, "Theoretical Study of the Circuit Architecture of the Basic CFOA and Testing Techniques" (Section 4), in which 1/f is a straight line in the added resistance. It gave ri = 11.3 kOhm, and Li fitted to the same responses then gave the model 3.6 dB of peaking: 5.0 dB of error at 20 kHz against the 0.5 dB limit.

### Cause
The open-loop transimpedance is not one pole. Its admittance iin/vout has a real part that falls as the square of frequency (-2.4e-7 S at 10 kHz) and an imaginary part that falls above 3 kHz (Cz reads 21.5 pF at 1 kHz and 15.1 pF at 31.6 kHz). The rail loops carry the inverting-input current to the Z node through the pass and copy devices, and their closed-loop response is a complex pole pair near 51 kHz with a damping of about 0.45. The closed loop therefore has a strong second-order term, which moves the -3 dB frequency with the added resistance in a way that equation 39 cannot hold: 1/f rose by 10.5 us for the first 25 kOhm and by 14.6 us for the second.

## Failure 2: the mid-band reading and equation 31
Reading ri and Li from the complex response in the mid band (1 to 10 kHz), where G/H - 1 over (Rf + ro)(1/Rz + s Cz) is 1 + (ri + Rs) G/Rf + s Li G/Rf, gave ri = 44.8 kOhm and Li = 0.42 H, both flat over that band and consistent at both added resistances once taken to none. The model was still 0.74 dB off at 20 kHz. A fit of the magnitude through equation 31 of the same paper, (Rf + ro)(1/Rz + s Cz)(1 + (ri + Rs + s Li) G/Rf), then left the Verilog-A model 0.42 dB off, against 0.11 dB predicted by the fit.

### Cause
The mid-band values describe the response below 10 kHz, but the rail loops' pole pair adds terms of third and higher order that matter at 20 kHz. Equation 31 also approximates the model's own network: it puts ro in series with Rf and leaves out the output load, while the model drives Rf and 10 pF through ro.

## Fix
For each added resistance, ri and Li are the values that give the measured closed-loop magnitude from 1 Hz to 20 kHz, relative to its value at 1 Hz, by least squares in dB. The expression fitted is the exact nodal solution of model/cfoa.va in the gain-4 network with its 10 pF load (measure/model.py, `closed_loop`), so the fit and the Verilog-A model agree to 0.01 dB. Each of ri and Li is then taken on the straight line through the two added resistances to none added. Rz, Cz and ro come from their own measurements and are not fitted. At typ this gives ri = 35.4 kOhm and Li = 0.33 H, and the model's closed-loop magnitude is within 0.11 dB of the extracted core's (0.08 dB at slow and 0.16 dB at fast).

This ri is an effective value. It places the roll-off toward the bandwidth, and it absorbs part of the rail loops' response, so it lies below the mid-band reading (44.8 kOhm at typ).

## A planted fault that Rz does not catch
A slip in a Z-node copy cascode was the first choice of circuit fault, to be caught by the Rz row (at least 100 MOhm). Scratch runs of the model bench at typ, with the layout rebuilt and extracted from the patched schematic, gave:

| Patch | Rz |
|---|---|
| none | 76 GOhm |
| vfp copy cascode gate on vss (the cascode is a closed switch) | 2.36 GOhm |
| vfp copy cascode gate on z (diode-connected) | 1.23 GOhm |

The uncascoded copy is 80/10 with 80 kOhm of degeneration, so its output resistance alone is above 1 GOhm, and Rz stays more than ten times above the row. The design is not weakened to make this fault visible. The fault that moves a figure of the model is M4 at a tenth of its width instead (tests/faults/output_pair_width.patch): a scratch run at typ gave ri = 195 kOhm against the 55 kOhm row, with IQ at 0.08 uA.

Two first choices for the fault aimed at a short bench failed as faults, because a crash is no catch:

- The Q3 clamp's diodes reversed made the start-up bench stop at its first time point (timestep too small) at typ, in a scratch run.
- One M2 replica device of the bias block at a tenth of its width gave an output-pair current of 0.10 uA at typ against the 0.25 uA row, but at slow the rails bench found no operating point, and a sign-off run with that fault reported it as not caught for that reason.

Neither was kept. The fault kept is the diamond's input follower M1 at a tenth of its width (tests/faults/input_follower_width.patch). Scratch runs of the rails bench gave an output-pair current of 1.12, 1.09 and 1.18 uA at typ, slow and fast, against the 1.0 uA row.

## Failure: the record's 50 Hz residue read high
The first `make record` gave a 50 Hz residue of 0.86 uVrms referred to the input at both gains. The record's measurement fitted a straight line and one tone in each 1 s window, while the output also holds the 10 Hz test signal. Over a whole window the 10 Hz tone is not orthogonal to the line, so part of it leaked into the 50 Hz reading. The test with a known 50 Hz tone beside a 10 Hz tone read 22 % low in the same way. measure/record.py now fits the line and both tones together, the test reads within 1 %, and the record gives 0.0002 uVrms at gain 2 and 0.0005 uVrms at gain 4.
