# Output-stage quiescent current after mirror degeneration

## Failure
After the noise work, the whole channel drew 29.0 uA at the typical corner against the 30 uA limit, up from 18.6 uA before it. A block-by-block operating point showed each amplifier drawing 13 uA. Its output devices idled at 5.7 uA instead of about 1 uA.

## Cause
Source degeneration was added to the mirror references of the amplifier, and their gate voltage rose by the 0.15 V across the resistor. The two 0.25 uA drivers of the class-AB output follower share those gates but had no resistor. Each then ran at 1.29 uA, and the output pair, a 4:1 copy of the drivers, followed.

## Fix
The drivers were first given the same 0.15 V of rhigh degeneration as the rest of the family, which brought the channel to 16.2 uA. That version made the operating point fail to converge in several benches (see the note on operating-point convergence). The drivers are now undegenerated and narrower (1 um n, 2 um p, 10 um long), at about 0.5 uA each, and the output pair idles near 2 uA. The channel draws 19.4 uA at the typical corner in a block-by-block operating point, and the supply bench gives the signed-off figure.
