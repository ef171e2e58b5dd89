# Operating point of mismatch samples

## Failure
In the first mismatch runs one CMRR sample gave 7 dB with a differential gain of 30, and one offset sample stopped with "timestep too small". In the first, ngspice's gmin and source stepping had failed and its transient operating point had ended with the vfp rail at 1.58 V and the vfp sense device reversed, a point that no DC path holds.

## Cause
The floating rails, the bootstrap capacitors and nanoamp bias nodes make the Newton iteration slow to converge, and ngspice's fallback pseudo-transient stops before the capacitor-held nodes settle. The failed point was a numerical artefact, not a second state of the circuit.

## Fix
The signoff configuration runs every simulation with itl1=500 and gmin=1e-15. With these, both samples converge to a normal operating point (offset sample 8: 1.95 mV), and every sample of the CMRR and offset runs at the typical corner gives a value. Real start-up from 0 V is covered separately by the start-up and stress benches, which start from a supply ramp.

## Second occurrence
After the output drivers were degenerated, Newton failed in most benches at gain 2 and in some at gain 4. The transient fallback then returned wrong points: a 1.4 Hz bandwidth, a 13789 % linearity figure and a 1.6 V recovery error. Starting guesses on the internal nodes, a 10 ms fallback (`optran`), more iterations, a stronger node shunt, and self-heating on the rppd units all failed to converge somewhere.

A run of only the operating points of seven channel benches at the three corners and both gains located the cause. The operating point converges with the right-leg loop held open, or with plain resistors in place of the gain network's rppd units. The failure needs the integrating right-leg loop, whose DC gain has no bound, together with the kit's resistor model on chains that carry almost no current. These are the gain-4 branch with its switch off and Rg with equal inputs. During the iterations, internal nodes of those resistors ran past 1e10 V, as the model's vmax warnings show. With undegenerated output drivers and gmin=1e-10, all 42 operating points converge directly. gmin=1e-10 draws 100 pA at 1 V across each junction, against bias currents of 0.1 uA and more, and the offset and gain figures are read with that setting.

## Third occurrence
After the device-ratings change the stability bench lost the operating point of one rail loop (rail_a_p) at slow on the extracted core, and at the slow_bcs crossing on the schematic and on the extracted core, while the four current-feedback loops of the same run converged. Gmin stepping, source stepping and the transient fallback all failed. Starting guesses for the new nodes (the diamond's input behind its resistor, and the limit returns hi and lo) and gmin=1e-9 did not help. Two floating nodes, hi and lo, had made it worse on the first extraction (design review, RC4).

Every loop deck of the bench is the same circuit with one net split by a 0 V source, so the loops share one operating point for each setting of the gain pin. The bench now writes the operating point of the first loop at each gain setting, and every later loop at that setting starts from all of its node voltages as a .nodeset. The point is still solved in each deck, and a deck that falls back to ngspice's transient operating point still fails the bench.

## Fourth occurrence
The first sign-off run of the same change lost the operating points of the bandwidth bench at gain 4 (a gain of 1.44 at 1 Hz) and of the right-leg bench at fast, and the channel bench converged only by the transient fallback. The model's vmax warnings named the new resistor chains that carry no current at rest: the input resistor of each amplifier in four rppd units, and the 1.2 MOhm rhigh pairs that held hi and lo on their rails. This is the cause found in the second occurrence. The input resistor is now one 25 kOhm unit. hi and lo rested next on weak MOS pulls, which at 0 C conduct too little to define them, and the stability bench lost its operating points at the cold crossings (fast_cold, sf_cold_low, sf_cold_high). The diodes on hi and lo now carry a standing 1 uA through a resistor between them, which defines both nodes at every corner.
With those two changes the right-leg and channel benches converged at fast, but the gain-2 point of the bandwidth bench was still lost, on the gain network's own Rg units. The gain drive's new clamp (0.5 MOhm of rhigh and four diodes to cm, which carry no current at rest) was removed, and the bench converged at fast. The stress bench showed that the clamp was not needed.

## Fifth occurrence
With hi and lo defined, the stability bench still lost an operating point at most crossings (a rail loop at sf_cold_low, sf_cold_high and sf_hot_high, the first current-feedback loop at slow_hot, fast_hot_low, fs_cold_low and fs_cold_high) and one rail loop fell back at slow. A full starting guess from a converged deck of the same circuit, including the split net, did not help, and the transient fallback ended at a wrong point (the gain network's Rg nodes at 0.15 V in place of 1.45 V). On the rail_a_p deck at sf_cold_low, 3000 iterations and 100 gmin and source steps still fell back, while a node shunt of 1e10 Ohm or the KLU solver (`.options klu`) each converged directly to the point of the converged deck (every node within 64 mV, the largest difference on the Q3 clamp node, which is off). The loop decks now use KLU. The circuit and the simulator tolerances are unchanged.
The sign-off run of the same revision then lost the operating points of the bandwidth bench and the right-leg bench at fast, where the transient fallback gave a right-leg crossover of 815 Hz. Both decks now use KLU as well, and both converge directly at fast (gain-4 bandwidth 27.97 kHz, right-leg crossover 3.06 kHz, from `signoff sim signoff/turmic.toml BENCH --corner fast`).

## Sixth occurrence
The DC stress bench takes two operating points of the whole channel with DC sources and no transient. With the kit's default solver and no starting guess, gmin stepping, source stepping and ngspice's transient fallback all failed on the extracted core at fast, 0 C, with the gain pin high. With a .nodeset of the body, the right-leg output, both outputs and both inverting inputs at 1.5 V it converged at 0 C but failed at 70 C at typ and fast. KLU with the same guess converged at 0 C and 70 C at all three corners. The bench turns the transient fallback off (`optran 1 1 1 0 10u 0`), since a point from it need not be an equilibrium, so a point that Newton, gmin and source stepping cannot find writes no file and fails the run.

## Seventh occurrence
The crossings of revision 940a2a5 lost the rails bench at sf_cold_low and fs_cold_low (3.0 V, 0 C): its DC sweep of both inputs from 0 V to vdd in 10 mV steps stopped at 2.41 V, where the input clamps take over, with gmin stepping, source stepping and the transient fallback all failing on the bias block's replica npn13G2. The bench fails the same way at sf_cold_low on revision 35b960b, before the gain drive's change. KLU did not help, and a sweep downward from vdd failed at its first point. With 5 mV steps the sweep passes the knee at both crossings, and the nodes move smoothly through it (vfp of amplifier a levels off at 2.98 V and the inverting input at 2.37 V), so the bench now steps 5 mV.

## Eighth occurrence
The first sign-off run of the redrawn core (revision 39dea98, `signoff run signoff/turmic.toml --release`) failed two rows at fast. Three of the 30 CMRR mismatch samples (17, 23 and 29) fell back to the transient operating point after gmin and source stepping failed, and gave 58.7, 53.1 and 49.5 dB, while every sample that converged gave 90.0 dB or more at every corner. The whole-channel transient bench lost its starting point at fast: gmin stepping, source stepping and the transient fallback all failed, so the main-function row had no value there. The mismatch draws are new on the redrawn netlist, whose devices are numbered anew, so these are other samples than before. Rerun by hand from the run's decks with `.options klu`, the three samples converged by gmin stepping and gave 111.8, 97.6 and 97.9 dB; a sample that had converged without it (fast, 12) moved from 97.94 to 98.04 dB; and the channel bench converged directly at fast with a gain error of -0.031 %. The CMRR bench now uses KLU and turns the transient fallback off (`optran 1 1 1 0 10u 0`), so a sample whose point Newton, gmin and source stepping cannot find fails the run instead of giving a figure. The channel bench uses KLU.

## Ninth occurrence
With the right-leg drive and the bias network drawn, the channel's configuration first simulated both blocks extracted. The sign-off run of revision 864e434 (`signoff run signoff/turmic.toml` in a clean clone) lost the operating points of the bandwidth bench (slow and fast; at slow a gain of 4.7 at 1 Hz in place of 2), the right-leg bench (slow and fast; at slow a 133 Hz crossover from the transient fallback), the offset linearity bench (slow), the stability bench (slow, first loop), the DC stress bench (slow, 0 C) and the supply bench (typ, transient fallback). With the extracted right-leg drive and the bias network's schematic (the same revision with the bias network's layout keys taken out), only the offset linearity bench lost its point (slow), and KLU, which the other channel benches already use, found it (0.00035 %, as before).

The extracted bias network alone converges at slow, and so does the channel with it when every node starts from a converged deck's value (outputs 1.4995 V, body 1.423 V, the point of the schematic). A start-up transient from a supply ramp settles there too (412 us at slow). Neither a .nodeset of the bias network's own nodes nor one of the core's rails, Z nodes and inverting inputs was enough. KLU or the default solver, 200 gmin and source steps, 5000 iterations, a 1e10 Ohm node shunt, gmin=1e-12, reltol=1e-3, a first point at 27 C and a 3 ms pseudo-transient with a 2 us supply ramp all failed on the right-leg deck at slow; the pseudo-transient ended 12 mV from the point, which is no equilibrium. The extraction's parasitic capacitors and floating resistor bodies are not the cause: the deck still failed without them. Merging the layout's parallel units back into the schematic's devices made the deck converge, and merging only the n reference's units did too, but drawing the n reference as single devices did not help the other benches, so the cause is the Newton path, not a device.

The channel's benches therefore simulate the bias network's schematic, the extracted core and the extracted right-leg drive, and the extracted bias network is simulated by its own configuration and by the channel macro's row. The open item stands in signoff/pending (bias_extracted).

## Tenth occurrence
With M1's bias source widened (note on the bandwidth at 70 C), the supply bench, which had no KLU, lost its operating point at typ: gmin stepping, source stepping and the transient fallback all failed with the source 1.3 and 1.5 times the sense device, in `signoff sim signoff/turmic.toml supply --corner typ` and in a sign-off run of the working tree with the 1.5 times source. With the 1.4 times source kept, the sign-off run of revision d669653 found the point only by the transient fallback, which gave 20.37 uA. The run's own deck with `.options klu` converged by gmin stepping to 19.93 uA at 1.4 times and to 20.05 uA at 1.5 times. The supply bench now uses KLU, as the bandwidth, CMRR, channel, linearity, right-leg and DC stress benches do.
The same sign-off run with the 1.5 times source lost the rails bench at fast: its DC sweep of both inputs stopped at 2.83 V, where the vfp sense loop leaves regulation and nsp falls by 1 V within 20 mV of input, with gmin stepping, source stepping and the transient fallback failing; KLU did not help. The same deck swept in 2 mV steps passed the knee with every node moving smoothly through it (a scratch run), as in the seventh occurrence. The 1.4 times source converged at 5 mV steps at all three corners, so the bench is unchanged.
