# Phase margin of the vfn rail loop

## Failure
The first stability run at the typical corner gave 30 degrees of phase margin on both vfn rail loops, at a 169 kHz crossover, against 45 degrees required. Three times the compensation capacitor alone brought the vfn loop to 45 degrees but took the vfp loop from 66 to 45 degrees and the current-feedback loop from 67 to 57 degrees.

## Cause
The rail loops are not independent. The error current of the diamond reaches the Z node through the pass and copy devices, so each rail loop sits inside the current-feedback loop, and the two rails share the diamond between them. A single dominant pole at the sense drain left the level-shift node and the rail node close to the crossover.

## Fix
Each compensation capacitor has a 50 kOhm rppd unit in series, which puts a zero near the crossover, and the vfn capacitor is 15 pF against 5 pF on vfp. At the typical corner this gives 55 degrees on vfp, 72 degrees on vfn and 59 degrees on the current-feedback loop.
