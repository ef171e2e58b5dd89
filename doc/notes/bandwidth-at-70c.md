# Gain-4 bandwidth on slow passives at 70 C

## Failure
The bandwidth rows at each end of the supply and temperature ranges (`bandwidth_gain2_crossings`, `bandwidth_gain4_crossings`) judge the bandwidth bench at 0 and 70 C and at 3.0 and 3.6 V with each locked corner's transistors and passives. On revision 5931b3c, `signoff sim signoff/turmic.toml bandwidth --corner slow --at temp=0,70 --at vdd=3.0,3.6` gave 18.93 kHz at gain 4 at slow, 70 C, 3.0 V (18.99 kHz at 3.6 V) against 20 kHz, and 21.67 kHz at the slow corner itself (0 C). The worst gain-4 figures at typ and fast were 22.35 and 26.88 kHz, both at 70 C and 3.0 V, and gain 2 held everywhere (29.21 kHz at worst, slow, 70 C).

## Cause
To first order the closed-loop pole of each amplifier at gain G is 1 / (2 pi Cz (Rf + ro)(1 + G ri / Rf)). The slow corner's passives put Cz (29.1 pF) and Rf (164.5 kOhm) at their highest. ri is the output resistance at vn of Q3's emitter and M4's source in parallel, about n VT / ((1 + n) IQ), so at a fixed IQ it rises as the absolute temperature, by 26 % from 0 to 70 C. At gain 4, G ri / Rf is near 1, and the gain-4 bandwidth fell by 13 % over the range. The locked corners hold the wcs passives only at 0 C and the heat only with bcs passives, so no run had held the slow passives hot.

## Attempts
Scratch runs on copies of revision 5931b3c, each with the core redrawn and extracted (`make drawn`), the bandwidth bench at slow, 70 C, 3.0 V and the stability bench at fast, where the current-feedback margin is least (56.5 deg before; the gain-2 loop sets it). The last line is the sign-off run of the change kept (`signoff run signoff/turmic.toml` on revision d669653).

| Change | Gain 4 | Gain 2 | Current-feedback margin, fast | Rail margin, fast | Operating points |
|---|---|---|---|---|---|
| none | 18.93 kHz | 29.21 kHz | 56.5 deg | 55.4 deg | |
| Cz three 71 um MIMs in place of 76 um (-12.7 %) | 22.41 kHz | 33.52 kHz | 51.4 deg | 52.3 deg | |
| M1's bias source xmb1 1.3 times the sense device | 20.78 kHz | 30.79 kHz | 54.2 deg | 56.8 deg | supply bench lost at typ |
| xmb1 1.5 times | 21.70 kHz | 31.62 kHz | 53.0 deg | 55.4 deg | sign-off run lost the supply bench at typ and the rails sweep at fast |
| xmb1 1.4 times (kept) | 21.25 kHz | 31.22 kHz | 53.5 deg | 56.1 deg | supply bench by the transient fallback at typ |

A smaller Cz raises both gains' poles alike and brings the current-feedback crossover toward the rail loops: it left 1.4 deg above the project's 50 deg row at fast, and it was not run at the slow_bcs crossing, where Cz is smallest and the margin was already the least of the crossings (54.9 deg). A larger IQ lowers ri alone, which weighs twice as much at gain 4 as at gain 2, so it raises the gain-4 pole more than the gain-2 pole that sets the margin. The operating points lost at 1.3 and 1.5 times are numerical (operating-point note, tenth occurrence); 1.4 times was kept: it lies between the two in bandwidth and margin, and, unlike them, it converged in every bench.

## Fix
M1's bias source is 1.4 times the vfp sense device (two hv PMOS 28/20 in series in place of 20/20), so I1 is 1.4 times the sense current. In weak inversion the loop Vsg(M1) + Vgs(M2) = Vbe(Q3) + Vsg(M4) turns I1 times k into IQ times k^(n/(1+n)), about 1.2 times: the rails bench gives IQ 0.43 to 0.46 uA over the corners, where it gave 0.35 to 0.38 uA, and the model bench gives ri 29 to 33 kOhm, where it gave 36 to 41 kOhm. The bias source's area grows from 800 to 1120 um2, and the input noise at fast moved from 5.07 to 4.93 uVrms. The sign-off run of revision d669653 meets both crossings rows at every corner, 21.25 kHz at gain 4 at worst (slow, 70 C, 3.0 V), and every other row as before; the supply bench there converged only through ngspice's transient fallback, which the supply bench's KLU mends (revision 86b08da). On that revision the crossings (`make crossings`) met every row, with the least current-feedback margin 52.3 deg at slow_bcs.
