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
