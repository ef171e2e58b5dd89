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
