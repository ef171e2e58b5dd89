# Noise and offset of the first cut

## Failure
The first whole-channel cut gave 20.6 uVrms of input-referred noise from 0.5 to 150 Hz at gain 4 (limit 8 uVrms) and an offset of 3.4 mV sigma over the mismatch run (limit 9 mV at 3 sigma), at the typical corner.

## Cause
A .noise run with the contribution of each device showed the Z-node current sources on top. The undegenerated 25 um2 mirror that sinks the vfp sense current gave 11.6 uVrms alone. The rail pass and copy devices, the M1 bias source, the vfp sense device and the mirror references each gave 3 to 6 uVrms. The same current sources, through their mismatch, set most of the offset. Every current that crosses the floating rails reaches the Z node and is referred to the input through Rf / G = 75 kOhm.

## Attempts
Each attempt was run at the typical corner with the noise and offset benches of the signoff configuration, in a copy of the project.

| Attempt | Change | Noise | Offset sigma |
|---|---|---|---|
| 0 | first cut | 20.6 uVrms | 3.4 mV |
| 1 | rhigh source degeneration of 0.15 V on every mirror of the amplifier, pass and copy degeneration 80 kOhm (vfp) and 100 kOhm (vfn), the four vp-gated PMOS at vfp stacked to 200 um2 | 10.3 uVrms | 2.07 mV |
| 2 | 0.3 V degeneration on the two sense-current mirrors, copy-cascode replicas at 0.3 of the sense current, M1 and M4 doubled, M2 and its replica stacked to 200 um2, bias-block mirrors degenerated | 8.06 uVrms | 1.86 mV |
| 3 | vfp pass and copy 800 um2, vfn pass and copy 400 um2 | 7.24 uVrms | not rerun |

## Fix
Attempt 3 is in the design. The heavier pass and copy gates of attempt 3 cost phase margin on the rail loops (43 degrees) and on the current-feedback loop (37 degrees). The level-shift followers were therefore doubled to 1 uA, and Cz was raised to about 13 pF. After that, every loop kept at least 56 degrees at the three corners in the stability bench.

# Noise at the fast corner

## Failure
After the first cut the noise row gave 8.12 uVrms at fast against 8 uVrms (7.25 typ, 6.77 slow).

## Cause
A .noise run at typ with the contribution of each device, integrated from 0.5 to 150 Hz, split the noise in two groups. The pass and copy devices of both rails (1.67 uVrms each on the vfn side, 1.16 on the vfp side) reach the input through Rf / G. The followers and the devices that set their currents (M1, its bias pair, the vfp sense pair and its current sink, M2, the M2 sink and the bias block's M2 replica outputs) map their gate-referred flicker almost one for one onto the input, whatever Rf is.

## Attempts
Each attempt was a what-if in a copy of the project, with the noise bench at the corners named.

| Attempt | Change | Noise |
|---|---|---|
| 4a | every gain-network unit halved in length (Rf 150 kOhm), nothing else | 6.33 typ, 7.17 fast |
| 4b | follower-chain devices enlarged (M1 bias pair, vfp sense pair, M2 and its sinks 20u/20u each unit), gain network as before | 6.27 typ, 7.10 fast |
| 4c | 4a and 4b together, Cz raised to 21 pF and the vfp rail capacitor to 7 pF to keep the loop order | 5.59 typ |
| 4d | 4c and 440 um rhigh degeneration on the bias block's M2 replica mirror and outputs | 5.13 typ, 5.93 fast, 4.68 slow |
| 4e | 4d, vfn pass and copy degeneration 288 um, M1 80u/10u with eight fingers | 5.55 fast, but the output-pair current fell to 0.22 uA at slow (limit 0.25) |
| 4f | 4e with M1 56u/14u, four fingers, which keeps its W/L of 4 | 4.40 typ, 5.07 fast |

## Fix
Attempt 4f is in the design. Halving the gain network is a change of the architecture, and it was reviewed before the layout (design review, RV6 to RV8). The four parallel clamp diodes that the review asked for came with it. The figures of the drawn core are in the README.
