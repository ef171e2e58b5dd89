# Turmic design notes

The channel follows the plan of the Turmic architecture document: two current-feedback amplifiers with floating diamond input stages share one rppd gain network, a Miller OTA drives the right leg, and a cascoded mirror network distributes the reference current. Each block is one hand-written SPICE subcircuit in `cells/`. This page records how the transistor-level design implements the plan and where it departs from it. The operating points in the tables are from the first cut; the sizes are the current ones.

## Current-feedback amplifier (cells/cfoa.spice)

| Group | Devices | Operating point (typical, inputs at 1.5 V) |
|---|---|---|
| Diamond | M1 hv PMOS 56/14, Q3 four npn13G2, M2 hv NMOS two 20/20 in series, M4 hv PMOS 80/10 | I1 0.14 uA, IQ 0.35 uA, vn = vp + 41 mV |
| Follower bias | M1 source: two hv PMOS 28/20 in series at vfp, gate vp, 1.4 times the vfp sense device; M2 sink: cascoded, degenerated mirror of the replica current, 10/20 | |
| vfp rail | sense: two hv PMOS 20/20 in series at 0.15 uA; level-shift PMOS 2/10 at 1 uA; pass and copy hv PMOS 80/10 over 80 kOhm rppd | Vf 0.78 V, rail current 0.88 uA |
| vfn rail | sense hv NMOS 1/10 at 0.15 uA; level-shift NMOS 2/10 at 1 uA; pass and copy hv NMOS 40/10 over 150 kOhm rppd | Vf 0.76 V, rail current 0.88 uA |
| Mirrors | resistor-biased wide-swing cascodes, every mirror device but the output drivers over rhigh degeneration (0.15 V, and 0.3 V on the two sense-current mirrors) | |
| Z node | floating cascodes on both copies, Cz three 76 x 76 um cap_cmim (about 26 pF) | |
| Output | class-AB MOS follower, 4x output devices, driven by 0.5 uA sources in weak inversion (80/2 PMOS and 40/2 NMOS) from references of their own | |
| Clamp | two diode-connected stages of four npn13G2 in parallel from vfp to vn | off while tracking |

Every NMOS whose source follows the input or the output has its body on its own source: M2, the vfn sense device, the vfn copy cascode, the replica devices of the copy cascodes, the level-shift NMOS and both NMOS of the output follower.

The current-feedback amplifier departs from the plan in these points:

- **M2's bias sink.** It is a cascoded vss-referenced mirror of a replica current, not a source inside the rails. An equal current, mirrored from the same reference, is returned into vfn. The pass devices therefore carry it on both rails, and the Z node sees only the mismatch of the two mirrors.
- **The replica.** It is one npn13G2 at a quarter of IQ, which is one Q3 instance's share, driving the gate of a copy of M2 with its source on vss. M2's gate-source voltage then equals Q3's base-emitter voltage at the design IQ. M4 is twice M1 at twice the current, so the loop Vsg(M1) + Vgs(M2) = Vbe(Q3) + Vsg(M4) holds IQ at twice I1 whatever the NMOS threshold. The plan names an hv PMOS for the replica; the NMOS copy of M2 is what cancels the NMOS threshold against the Vbe. A scratch operating-point run of one amplifier with the bias block, outside the sign-off configuration, gave IQ between 0.46 and 0.48 uA at tt, ss, ff, sf and fs at 0 C and 70 C, while the M2 current moved from 0.12 to 0.65 uA. The rails bench repeats this at the three locked corners.
- **The copy cascodes.** Their gates come from replica diodes at the rails, not from vp. The note on the right-leg latch explains why.
- **Compensation of the rail loops.** Each loop has a series RC (50 kOhm rppd with 7 pF on vfp and 14 pF on vfn) at the sense drain, each capacitor split between the two rails so that the sense drains start near mid-supply. Bootstrap capacitors (about 1 pF) from each rail to the input pin, ahead of the input resistor, hold the rails to the input above the loop bandwidth. Cz is larger than the bandwidth alone needs, so that the current-feedback loop crosses over below the rail loops (see the note on the rail loop margin).
- **Supply current.** Each amplifier takes about 7 uA, against 4.4 uA in the plan. Most of the difference is the 1 uA level-shift followers, which keep the rail loops ahead of the current-feedback loop with the large pass and copy devices, and the standing 1 uA and the two 0.25 uA clamp references of the device-ratings protection. The channel takes 19.9 uA at the typical corner (sign-off run of the README), well inside the 30 uA limit.
- **Vf.** The rail offset is 0.76 to 0.78 V at the typical corner, below the 0.85 to 0.95 V of the plan. The sense devices grew for noise, and the degenerated sense mirrors run them at 0.15 uA. The M1 bias source therefore has about 0.14 V across it, and I1 stays within a few percent of the sense current. Rail tracking, the Q3 band and IQ hold at the three corners (see the rails bench).

**Bandwidth over temperature.** At gain G each amplifier's closed-loop pole is, to first order, f3dB = Af / (2 pi Cz (Rf + ro)(1 + G ri / Rf)), the architecture's expression with 2/Rg + 1/Rf = G/Rf. ri is the output resistance at vn of Q3's emitter and M4's source in parallel, ri = n VT / ((1 + n) IQ), so at a fixed IQ it rises as the absolute temperature, 26 % from 0 to 70 C, and at gain 4 the term G ri / Rf is near 1. M1's bias source is therefore 1.4 times the vfp sense device, and the loop Vsg(M1) + Vgs(M2) = Vbe(Q3) + Vsg(M4) in weak inversion turns I1 times 1.4 into IQ times 1.4^(n/(1+n)), about 1.2. IQ is 0.43 to 0.46 uA over the corners (rails bench) and ri 29 to 33 kOhm (model bench), which holds the gain-4 bandwidth above 20 kHz with the slow corner's Cz and Rf at 70 C (the bandwidth rows at each end of the supply and temperature ranges). Cz was not made smaller, because that moves both gains' crossover toward the rail loops, where a larger IQ moves mainly the gain-4 one; the note on the bandwidth at 70 C gives the runs.

The diamond's own offset (Vsg of M1 less Vbe of Q3, about 0.1 V) is common to both amplifiers and cancels in the differential output. The right-leg loop holds the mean of the outputs at vref, so the body settles at vref less that offset (1.40 V at the typical corner).

## Gain network (cells/gain_net.spice)

Thirty 25 kOhm rppd units (1 um wide) form Rf (150 kOhm each), the 300 kOhm gain-2 Rg and the 150 kOhm gain-4 branch. The units were halved from the plan's 50 kOhm to lower the noise (design note on noise and offset, and the design review of the smaller gain network). The transmission gate at the branch midpoint is hv NMOS 20/0.45 in parallel with hv PMOS 40/0.4, whose well sits on the midpoint of the gain-2 Rg. The gate drive is referenced to that midpoint, which is at the common-mode voltage. This keeps every gate-source and drain-source voltage at or below 3.3 V at a 3.6 V supply while the common mode is above about 1 V, with no static current. The p-gate driver is a cascoded pair on each side, a weak pull (xmpu to vdd, xmnd to vss) with a wide cascode gated by cm. The drain between them is held at cm by a small switch while its pull is off, because that node otherwise rests on leakage.

## Right-leg drive (cells/rld.spice)

An NMOS-input Miller OTA (4 pF Miller capacitor) with a class-AB output integrates the difference between vref and the mean of the outputs. The two averaging legs are 10 MOhm rhigh each and the integrator capacitor is 15.5 pF. This places the loop crossover near 2 kHz at the typical corner.

## Bias (cells/bias.spice)

Every mirror is a resistor-biased wide-swing cascode: one rhigh resistor in the diode branch sets about 0.15 V across every mirror device. The network delivers 0.5 uA into each block's own n reference (both amplifiers and the right-leg OTA), 0.125 uA into the replica npn13G2, and the replica's M2 current into each amplifier.

## Device ratings

The hv MOS devices are rated 3.3 V and the supply reaches 3.6 V. Every node that can reach a rail under a fault, at start-up or at a gain toggle is either held inside the rails or has a stacked device between it and the far rail. The stress bench checks every device through start-up, gain toggles, a lead off and an input held at each rail, and the DC stress bench checks every device at the operating point of each gain state, where nodes that only leakage sets have settled. Both run at 0 C and at 70 C at each corner (design note on gate oxide and drain stress).

| Block | Node | Protection |
|---|---|---|
| Amplifier | input | 25 kOhm rppd in front of the diamond (vi), clamped by one device on each side to about 0.3 V inside the rails, referenced to two diodes fed 0.25 uA |
| Amplifier | sense drains nsp and nsn | limits at ib - vtn and pbp + vtp, off while the rails track |
| Amplifier | limit and clamp returns hi and lo | a diode to each rail with a standing 1 uA through 2.4 MOhm between them, and 1.5 pF each, so that no limit device spans the supply |
| Amplifier | vfp level shift, balance current | a series PMOS with its gate at vss |
| Amplifier | class-AB followers | drain cascodes with gates on oar and ocr, the NMOS one in its own well |
| Amplifier | bias lines ib, i2, ocr, pbp, pqp, oar | 0.5 pF to the rail opposite each diode, so that a fast supply ramp brings each line near its operating point |
| Gain network | switch drive | referenced to cm, and the input clamps and the bias precharge bring cm up during the supply ramp |
| Gain network | drains of the off pull, up_mid and down_mid | each held at cm while its own pull is off (xmuk at gain 4, xmdk at gain 2), so that leakage cannot take it to a rail |
| Bias | block outputs, replica | a series device with its gate at the far rail; 0.5 pF precharge on the replica diode |
| Right-leg OTA | xp, xn and the output | xp and xn held a threshold inside the rails, both output devices cascoded, 0.1 pF precharge on ib |

The input resistor is 25 kOhm rather than 100 kOhm. Behind 100 kOhm the diamond's bootstrapped gate capacitance cost the rail loops 9 degrees and the current-feedback loop 4 degrees, and the bootstrap capacitors therefore stay on the pin side of the resistor. The two resistors add about 0.35 uVrms of noise over 0.5 to 150 Hz.

## Simulation settings

Every bench runs with gear integration, reltol=1e-4, itl1=500, rshunt=1e12 and gmin=1e-10. The shunt and gmin draw 1 pA and 100 pA at 1 V, against bias currents of 0.1 uA and more. The closed-loop benches give a starting guess for the body, the right-leg output and the two outputs. The start-up bench starts its transient from 0 V on those nodes all the same, and the stress bench takes no operating point. The note on operating-point convergence explains why.

## Behavioural model (model/)

model/cfoa.va models one current-feedback amplifier by the closed-loop current-feedback expression, and model/channel.spice joins two of them with the gain network's cell and a right-leg loop of the right-leg cell's resistors and capacitors about a behavioural OTA. The model bench (benches/model.py) extracts Rz, Cz, ri, Li, ro and the common-mode gain from the extracted core at each corner and compares the model's gain-4 response with the transistors'. The datasheet gives the equations, the parameters at the three corners and the agreement; the design note on model extraction records why ri and Li are fitted to the roll-off rather than read from the -3 dB frequencies, and why the planted circuit faults are the ones they are.
