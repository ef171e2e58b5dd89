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

## What would meet the rows
Every node that swings from rail to rail needs a stacked device on both sides, or a clamp that holds it about 0.3 V inside the rails. That covers the Z node and output followers of both amplifiers, the two sense and level-shift chains, the right-leg output stage, and the bias block's cascodes during start-up. It is a change of the architecture and needs its own review.
