# Gate oxide and drain stress at 3.6 V

## Failure
The stress bench (start-up, gain toggling, a lead off, and each input held at vdd and at vss) checks every hv MOS device for gate-to-source, gate-to-drain and drain-to-source voltage against the 3.3 V rating of the SG13G2 Process Specification (sections 2.4 and 2.5). At the fast corner, 3.6 V, the first cut reached 3.83 V gate to drain on the vfn sense device (input held at vss, body driven below ground) and 3.60 V drain to source on the output followers. About 38 device positions exceed 3.3 V in that run.

## Cause
The stress is systemic, not one device. With an input held at a rail, the floating rails, the Z node, the output followers and the right-leg output swing from vss to vdd, so any device between such a node and the opposite rail sees the whole supply. The worst positions after the first cut were the vfn sense device (gate to drain 3.82 V), the output followers xmno1 and xmpo1 (drain to source 3.60 V), the vfn level shift at start-up (3.60 V), the vfp sense device (3.59 V), the right-leg output pair xm5 and xm8 (3.60 V and 3.56 V), and the bias block's M2 replica cascodes at start-up (3.51 V).

## Attempts
Each attempt was run with the stress bench at the fast corner, in a copy of the project, on top of the noise redesign.

| Attempt | Change | Gate | Drain | Outcome |
|---|---|---|---|---|
| 0 | noise redesign, no change for stress | 3.83 V | 3.60 V | |
| 1 | cascodes on both sense drains, gates on the opposite rail node (vfn for the vfp side, vfp for the vfn side) | 3.56 V | 3.60 V | the stability bench lost its operating point at fast |
| 2 | the same cascodes with their gates at vss and vdd | 3.56 V | 3.60 V | stability kept (49.3 degrees at fast), but one slow sample of the CMRR mismatch run settled at a second operating point (5 dB) |
| 3 | attempt 2 plus cascodes on the drains of both class-AB output followers, gates at the rails | 3.56 V | 3.60 V | the followers fell to 3.42 V, but the right-leg output and the vfn level shift at start-up still see the full supply |

After attempt 2 the gate figure is set by the right-leg output pair (3.56 V), and after attempt 3 the drain figure by the right-leg output device xm5 and by the vfn level shift during start-up (3.60 V and 3.597 V). None of the three attempts meets either limit, and each one adds devices to the core. None is kept in the design. The first cut's devices stay, and both rows stay on signoff/pending with the figures of the current run.

## Attempts on the rule of the architecture
The architecture then took one rule for every block (the architecture document, section "Device ratings"): a node that can reach one rail is held a few hundred millivolts inside it, or the devices between it and the other rail are stacked. Attempts 4 to 6 apply it. Each was run with the stress bench at the fast corner, on the extracted core where the attempt was drawn and on the schematic otherwise.

| Attempt | Change | Gate | Drain | Outcome |
|---|---|---|---|---|
| 4 | drain cascodes on both class-AB followers (gates oar and ocr), compensation capacitors split between the rails, and a clamp on each side of the Z node with its gate on vp | 3.92 V | 3.72 V (extracted) | the followers and the start-up of the vfn level shift were mended, but each Z clamp had its gate at vp and its drain at a rail, so it saw the whole supply itself; 26 devices above 3.2 V |
| 5 | the Z clamps removed; each input reaches the diamond through 100 kOhm of rppd and is clamped inside the rails by one device on each side, referenced to two diodes; limits on both sense drains; a drain device on the vfp level shift | 3.56 V | 3.59 V (extracted) | every core device within 3.3 V while an input is held at a rail, except the balance-current cascode (3.42 V at start-up); 15 devices still above 3.3 V, among them the whole right-leg output stage while the body is held at a rail, the bias block's output cascodes at start-up and, on the schematic, every cascode between a bias line and the far rail during the 5 to 15 us that the 0.5 uA references take to charge their gate loads |
| 6 | attempt 5, plus: each limit and clamp returns its current through a diode, so none spans the supply; each bias line has a capacitor to the rail opposite its diode (precharge); the gain pin reached the switches through 0.5 MOhm and was held at most four PMOS diodes above cm (later removed, see the design review, RC2); the bias outputs and the M2 replica have a series device with its gate at a rail; the right-leg OTA holds xp and xn a threshold inside the rails and cascodes both output devices; the balance current has a series device with its gate at vss | 3.08 V | 3.21 V (schematic) | met on the schematic; the extraction then showed two faults, mended as the section below says |

The 100 kOhm input resistor of attempt 5 cost the rail loops 9 degrees and the current-feedback loop 7 degrees at fast, because the bootstrapped gate capacitance of the diamond and the sense devices then sees a source impedance inside both loops. Attempt 6 takes 25 kOhm (4 degrees and 2 degrees with the bootstrap capacitors on the pin side), which still limits the clamp current to about 15 uA with an input tied to a rail.

## Fix
Attempt 6 is the design. The extracted figures at the three corners and the crossings are in the README and doc/crossings.md. Two faults of its first extraction were mended before it was signed off (design review, RC4). The nodes hi and lo, which return the limit and clamp currents, floated when no current flowed. They ran beside the gain drive's wiring and a gain toggle kicked them to 4.24 V and -0.69 V. The two diodes now carry a standing 1 uA through 2.4 MOhm of rhigh from hi to lo, so that hi sits a diode below vdd and lo a diode above vss, and each node holds 1.5 pF. A standing 0.1 uA from each node to the far rail was tried first, but its own sink then sat between the node and the far rail and saw 3.82 V at a toggle. Resistors from each node to its own rail came next, but they carried no current at rest and stalled the operating points of the closed-loop benches at fast, and weak MOS pulls in their place did the same at the cold crossings.

The largest figures left are on the sense chains while an input is held at a rail (about 3.1 to 3.2 V drain to source at fast), where the sense drain sits at its limit and the rail follows the clamped input. Gate-to-bulk voltage reaches 3.6 V on the PMOS devices whose gates sit at vss, but those are in inversion, so their oxide sees the channel at the source potential.

## Leakage-held nodes of the gain drive
The stress bench at the crossings of the ratings revision met both rows at ten of the thirteen crossings. At 3.6 V and 0 C one device missed after the faults: xmpu, the weak pull of the gain network's cascoded p-gate driver, at 3.56 V drain to source at fs_cold_high (3.49 V at sf_cold_high, 3.31 V at fast_cold). With the gain pin high, xmpu is off, and nothing conducts into its drain up_mid, which leakage sets. At 0 C the cascode's leakage wins and takes the node near vss, while xmpu's source and gate sit at vdd. The 25 ms transient only shows where such a node starts, so the DC stress bench (benches/stress_dc.sp) now takes the operating point of each gain state with DC sources and checks every device there. On the earlier cell it gives 3.57 V drain to source and gate to drain on xmpu with the gain pin high (`signoff sim signoff/turmic.toml stress_dc --corner typ --at temp=0 --at vdd=3.6`, extracted core, up_mid at 0.03 V), and 3.31 V at the fast corner at 0 C.

| Attempt | Change | Gate | Drain | Outcome |
|---|---|---|---|---|
| 7 | an NMOS from cm to up_mid gated by gain_high, and a PMOS from cm to down_mid gated by gain_low in a well on cm, each 0.5/1 um | 2.14 V | 2.82 V (extracted, DC, fast at 0 C) | met; every node of the drive sits at a rail or at cm through a conducting device in both gain states |

Attempt 7 is the design. down_mid has the same weakness at gain 2, where xmnd is off and only leakage sets it. The earlier cell stayed at or under 3.13 V in that state at the points the review took, but the node gets the mirror of the up_mid hold, so that neither node depends on which leakage wins. On revision 940a2a5 the DC points of the extracted channel put up_mid at cm (1.50 V) with the gain pin high and at vdd with it low, down_mid at 0 V and at cm, and gate_p, gain_high and gain_low each at a rail or at cm, at typ, slow and fast at 0 C and fast at 70 C (`signoff sim signoff/turmic.toml stress_dc --corner CORNER --at temp=T`). The largest DC figure at fast and 0 C is 2.82 V drain to source on the vfn level shift of amplifier B, which carries its share of the supply by design, against 3.31 V on xmpu before.

The rating rows now run at 0 C and at 70 C at each corner, and the DC bench has rows of its own (hv_gate_voltage_dc and hv_drain_voltage_dc). The release run on revision 118b89f gives 3.15 V over the transient (fast, 70 C; 3.12 V at 0 C, where the ratings revision reached 3.31 V at fast_cold) and 2.92 V at the DC points. The crossings of revision 118b89f (doc/crossings.md) meet all four rating rows at every crossing. At 3.6 V and 0 C the stress transient reaches 3.13 V at fs_cold_high, 3.10 V at sf_cold_high and 3.12 V at fast_cold, against 3.56, 3.49 and 3.31 V before. The largest figure at any crossing is 3.20 V drain to source over the transient (fs_cold_high and fs_hot_high, both at 70 C) and 2.92 V at the DC points.
