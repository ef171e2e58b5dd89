# Right-leg loop latched with the body at vdd

## Failure
The first whole-channel operating point at the typical corner settled with the body and the right-leg output at 3.3 V and both amplifier outputs at 0.86 V. A sweep of both inputs from 0 V to vdd showed the amplifier output falling once the input passed about 2.3 V, so the common-mode transfer of the core was not monotonic and the right-leg loop had a second stable state at the rail.

## Cause
The cascodes of the two copy devices had their gates on vp. With the input near vdd the vfp rail saturates at the supply, the p cascode's gate sits above its source and the cascode turns off, while the n cascode stays on and pulls the Z node to vss.

## Fix
Each copy cascode takes its gate from a replica of the opposite rail's sense device, a diode at the rail fed by a mirror of the other sense device (dp and dn in the cfoa). Both sit at vp while the rails track, and their currents stay between the rails, so the Z node sees no added current. When a rail saturates, the replica node follows the rail and the copy cascode stays on, so the output keeps moving with the input (0.47 V at an input of 0 V, 2.91 V at 3.3 V, typical corner). The start-up bench and the rails sweep cover the case.
