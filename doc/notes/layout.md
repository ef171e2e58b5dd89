# Layout

All three blocks of the channel are drawn, each as one flat cell by a script of its own: the core (both current-feedback amplifiers and the gain network) by `layout/core.py`, the right-leg drive by `layout/rld.py` and the bias network by `layout/bias.py`. Each script holds a placement table and, for a mirror-symmetric block, its twin mapping. What they share is in `layout/common.py`: loading the kit's PCell library, reading a schematic, one block per device from the kit's PCells, stacks of resistors lying down, rows placed from a table, and the router of straight wires listed by net. Each script reads every device's model, size and nets from its schematics when it runs, and holds only the placement order by hand. A device that the table does not place stops the script with its name. `layout/channel.py` places the three drawn blocks in one macro and wires their ports, and `layout/abstract.py` writes the macro's LEF abstract.

## Core floorplan

Amplifier A is placed and routed left of the core's axis, and amplifier B is its mirror image on the right, device for device and wire for wire. The gain network and the input followers of both amplifiers sit on the axis. From the bottom, the rows hold:

| Row | A's part (B's is its mirror image) | On the axis |
|---|---|---|
| 0 | the MIMs of the vfn rail (ccn) and four of the six Cz units | the gain network's 30 rppd units and two dummies |
| 1 | the other two Cz units, ccp, the hi and lo MIMs and the bootstrap MIMs | the gain drive |
| 2 | A's 29 resistors, lying down in 14 lines | |
| 3 | PMOS on vdd: the bias sources, the output sources and the vfp pass and copy | the input followers M1 of A and B |
| 4 | PMOS in wells of their own: the M1 bias and vfp sense devices, M4 and the level shifts | the M2 and M2s quads, first row |
| 5 | NMOS on vss: the mirrors and the vfn pass and copy | the M2 and M2s quads, second row |
| 6 | isolated NMOS, Q3 with its clamps, and the six precharge MIMs | |
| 7 | the remaining small devices | |

The core is 939.0 x 391.3 um, 0.367 mm2, against 1834.8 x 826.5 um (1.52 mm2) before. The large MIMs fill the two bottom rows, and the device rows stand above the resistors, so a MIM is not beside the devices of its node; the columns join each MIM to its node over at most the height of the core. The old drawing's empty band between the devices and the MIMs, which held only long vertical wires, is gone.

## Routing

In every block, each device terminal is brought up on Metal2, in a stub of its own, to its net's Metal3 track in the channel above its row. A net with pins in more than one row has a Metal4 column near its pins that joins its tracks through a Via3 on each; the column stands where the tracks of all its rows together grow the least. Nothing crosses on one layer, so no router is needed. Tracks of nets that do not overlap share a slot.

The router is given the twin mapping of the core (a net of A and its image in B; a unit of the gain network's strings and its image) and keeps the wiring mirrored: a net and its twin share a slot, and their columns stand at mirrored places; a net of the core's own (vdd, vss, the gain drive's nets) that has pins on both sides gets a mirrored pair of columns. Only the nets that cross the axis (the input followers' nets, one net of each string of the gain network, vna and vnb, and the two taps of the gain-4 branch) cannot be mirrored, since a track and its image would lie on each other. Each of their tracks is cut at its net's column, so that the outer piece is mirrored like any other, and the inner pieces go above every other track within their reach: A's nets upwards and B's in the reverse order above them, with an empty slot below. Each crossing piece then sees the mirror image of its twin's neighbours. The stubs that reach the crossing pieces differ in length between the twins, and the gain drive on the axis is not mirrored.

Each port leaves its block on a Metal4 column from one of its net's tracks to the edge that faces the macro's routing channel, and is labelled there on the Metal4 pin layer. The router takes the lowest track (or the highest, for the top edge) from which a column can reach the edge without meeting another column or a MIM's via stack, and a port whose twin also leaves gets the mirrored column. Every other net is labelled with Metal3 text at the outer end of its lowest track (xa_vfp and so on), so the extracted netlist keeps the schematic's names of all nets.

## Devices

| Device | Construction |
|---|---|
| hv NMOS, body vss | kit PCell, ptap1 strip along its whole width |
| hv NMOS, body not vss | in an isolbox with a contacted ring (cont_ring=O) tied to vdd, ptap1 strip inside on the body net |
| hv PMOS | own NWell with a 1 um ntap1 strip along its whole width on the body net, also where the body is vdd |
| npn13G2 | kit PCell, collector and base brought out on Metal1, emitter taken from its Metal2, a ptap1 beside it |
| rppd, rhigh of the gain network | kit PCell, straight (b=0), standing upright |
| rppd, rhigh of an amplifier | kit PCell, straight (b=0), lying down in lines of a stack; each line is shifted right until none of its pins lies within a wire pitch of a pin of a lower line, whose stubs pass up through it |
| cap_cmim | kit PCell, top plate out on TopMetal1 to a TopVia1, bottom plate on a Metal5 tab, both taken down to Metal2 |

The nmosHV and pmosHV PCells join neither the fingers' sources and drains nor their gates. Every source and drain strip gets its own stub, so the net's track straps them, and a poly bar over the fingers with one contact at its left end joins the gates. Large devices and the matched pairs are drawn as parallel units, which LVS merges.

A MIM device may not exceed 5625 um2 (MIM.g). The schematic gives Cz as three 76 um devices and the vfn rail capacitor as two 68.4 um devices, and the script draws each Cz device as two equal square units in parallel; it splits any capacitor above the limit into the fewest such units.

The isolbox is not in the schematic, so the isolation junctions are neither extracted nor simulated. Their capacitance is in the extracted netlist.

## Matched groups

| Group | Devices | Arrangement |
|---|---|---|
| amplifier halves | xa against xb | mirror images about the axis, placement and wiring |
| gain network | Rf (fa, fb), Rg (ga, gb), gain-4 branch (sa, sb) | 30 rppd units upright on the axis, one dummy at each end. Counted from the axis out, unit k of either side holds f, g or s in the order f g f g s f g f s g f g s g f, and each of A's units lies on the side that puts the centroid of fa and of ga on the axis; the mirror gives B's units the other sides, so fb and gb are centred too. Three units cannot be centred on this grid: sa lies 1/6 of a unit pitch (0.55 um) left of the axis and sb as far right, so the gain-4 branch as a whole is centred. Each string runs along one side and then the other, so that it crosses the axis once |
| Q3 | xq3a to xq3d of each amplifier | one row, a dummy npn13G2 at each end, with the eight clamp diodes beside it |
| vfn pass and copy | xmpn, xmcn | two units each, ABBA |
| vfp pass and copy | xmpp, xmcp | two units each, ABBA |
| M1 bias and vfp sense | xmb1 with xmsp, xmb1s with xmsps | two units each, ABBA in one row |
| input followers M1 | xm1 of A and B | four units each, A B B A B A A B across the axis: the mirror maps the order onto itself with A and B exchanged, and both centroids lie on the axis |
| input followers M2, M2s | xm2 and xm2s of A and B | two units each, in cross-coupled quads across the axis over rows 4 and 5 (row 4: M2s of B, M2 of A, axis, M2 of B, M2s of A; row 5 the mirror of that). Each device's two units lie diagonally about the quad's centre, and the mirror exchanges A and B |

The dummies have every terminal on vss, on the vss track. LVS drops them as shorted devices and matches the 312 devices of the schematic.

## Twin nets

The twin nets' total extracted capacitance, before the redraw (revision 140ffde) and after it (revision 39dea98), each from the extracted netlist that `python3 layout/core.py && python3 layout/extracted.py` writes; the earlier one was drawn and extracted in a clone of 140ffde and copied to build/layout/core_140ffde.spice. The table is the output of `python3 layout/twins.py --before build/layout/core_140ffde.spice --top 14`, which lists the fourteen pairs with the largest difference before; the earlier netlist leaves 26 nets without a name besides the resistor bodies, so it names 84 pairs, and the new one names all 97.

<!-- generated by layout/twins.py from build/layout/core_140ffde.spice and build/layout/core.spice -->
| Net of A | Net of B | before: A, B (fF) | before: B - A (fF) | after: A, B (fF) | after: B - A (fF) |
|---|---|---:|---:|---:|---:|
| xa_b1 | xb_b1 | 402.9, 319.7 | -83.2 | 211.4, 210.3 | -1.1 |
| xa_ccp | xb_ccp | 596.5, 522.8 | -73.6 | 45.1, 45.1 | +0.0 |
| xa_lo | xb_lo | 790.3, 729.8 | -60.5 | 173.7, 173.7 | +0.0 |
| xa_zcp | xb_zcp | 265.0, 321.5 | +56.5 | 71.9, 71.9 | +0.0 |
| xa_gpn | xb_gpn | 428.1, 375.3 | -52.8 | 133.0, 133.0 | +0.0 |
| xa_oc | xb_oc | 477.1, 425.9 | -51.2 | 49.3, 49.3 | +0.0 |
| xa_ccn | xb_ccn | 357.3, 407.8 | +50.4 | 92.1, 92.1 | +0.0 |
| xa_pqs | xb_pqs | 342.1, 305.4 | -36.7 | 22.9, 22.9 | +0.0 |
| xg_tap_a | xg_tap_b | 631.8, 668.0 | +36.2 | 33.7, 35.2 | +1.4 |
| outp | outn | 554.7, 589.2 | +34.5 | 122.6, 122.6 | +0.0 |
| xa_ocr | xb_ocr | 745.6, 775.3 | +29.7 | 94.1, 94.1 | +0.0 |
| xa_g4 | xb_g4 | 616.0, 645.2 | +29.2 | 324.1, 323.9 | -0.2 |
| xa_gpp | xb_gpp | 620.1, 593.4 | -26.8 | 263.0, 263.0 | +0.0 |
| xa_nsn | xb_nsn | 571.6, 597.7 | +26.1 | 112.9, 112.9 | +0.0 |

before: 84 pairs, largest difference 83.2 fF

after: 97 pairs, largest difference 2.2 fF

The five largest differences of the drawing of revision 86b08da, from `python3 layout/twins.py --top 5`:

<!-- generated by layout/twins.py from build/layout/core.spice -->
| Net of A | Net of B | A (fF) | B (fF) | B - A (fF) |
|---|---|---:|---:|---:|
| xa_vfn | xb_vfn | 222.4 | 220.2 | -2.2 |
| xg_tap_a | xg_tap_b | 33.9 | 35.2 | +1.3 |
| xa_b1 | xb_b1 | 212.2 | 211.1 | -1.1 |
| xa_vfp | xb_vfp | 413.8 | 412.8 | -1.0 |
| xg_ga2 | xg_gb2 | 21.9 | 21.3 | -0.6 |

97 pairs, largest difference 2.2 fF

The largest difference left is 2.2 fF, on vfn, whose crossing pieces see mirrored neighbours but whose stubs to them differ in length. The common-mode rejection of the nominal extracted core at typ (gain 4, 50 Hz) rose from 100.5 dB (release run on revision 118b89f) to 139.0 dB (release run on revision bdae008; 139.1 and 139.2 dB at fast and slow), against 195.4 dB on the schematic, where only numerical error is left; the project's row cmrr_nominal_drawn holds it to at least 120 dB at typ. The worst sample of the mismatch run, which random mismatch sets, moved from 90.0 dB (fast, sample 12, revision 118b89f) to 90.03 dB (slow, sample 25, revision bdae008); the samples are new draws on the renumbered netlist. The stretch row (95 dB over every sample at every corner) is still missed, with 12 of the 90 samples under 95 dB: the drawing's own conversion of common mode, 10 dB under the worst sample's before, is now 49 dB under it, so mismatch alone sets the worst sample, and the symmetry did not move it.

## Right-leg drive

The right-leg drive is 782.2 x 116.8 um (0.091 mm2), in two rows. The eight rhigh legs of the averaging network (0.5 x 771 um each) set its width. They lie in a stack of ten lines, legs from outp alternating with legs from outn (rp1, rn1, rp2, rn2 and so on) between a dummy leg at each end. Every second leg of a string is drawn end for end, so each joint of a string is a short track at one end of the stack; the joints' capacitance fell from about 175 fF to 3 to 7 fF with it. The kit's LVS lets a resistor's ends swap.

The devices share the row above the legs. The input pair (xm1, xm2) and its mirror (xm3, xm4) are each drawn as two units in common centroid about the block's axis, m2 m1 | m1 m2 and m4 m3 | m3 m4 from left to right, with a dummy at each end of each group. The two integrator MIMs (xci1, xci2) stand side by side at the left end with the class-AB control, and the bias reference, the precharge MIM, the output stage and the Miller MIM at the right end. Every port leaves at the top edge.

The virtual ground inv has pins on both sides of the axis, so it gets a mirrored pair of columns, and its track in the channel above the legs runs the whole width (about 270 fF), which is small beside the 15.5 pF of the integrator.

## Bias network

The bias network is 581.6 x 96.8 um (0.056 mm2), mirror-symmetric about the axis: the iba and i2a branches lie left of it and the ibb and i2b branches are their mirror images, and every other device sits on the axis or has units on both sides. From the bottom, the rows hold:

| Row | Devices |
|---|---|
| 0 | the replica npn13G2 (xqr) on the axis with its M2 copy (xmr2, xmr2s, four units each) on both sides, then the n reference in mirrored halves and the output devices whose gates sit at vss (xmoah, xmo2ah, xmorh, xmoqh and their twins) |
| 1 | on the axis, the unmirrored resistors in seven lines and the precharge MIM; on each side, a stack of the A and B branches' degeneration units |
| 2 | every mirror of the p side in one common-centroid row, each unit with its cascode unit on top in one NWell |

In row 2, the block-current outputs (xmoa, xmob, xmor, xmoq) sit around the axis with their reference xmpr, and the M2 replica outputs (xmo2a, xmo2b) outside them with their reference xmr2p. Every output and its reference are split into 2.5 um units (xmoq into two 1.25 um units) whose centroids all lie on the axis. The degeneration of each branch is split into equal series units in the schematic (xroa into two 55 um units, xro2a into eight), and the A and B units form a checkerboard across the two side stacks: each branch has half its units on each side, with the same centroid, and its string crosses the axis once. The 440 um resistors are drawn as four 110 um units in series to fit the width. At typ, these splits move iba by -0.06 % and i2a by -0.10 % on the schematic.

The ports iba, ibb, i2a, i2b, vdd and vss leave at the top edge, toward the core, and iref and ibr at the bottom edge. iba and ibb leave at -133.05 and +133.05 um, i2a and i2b at -170.25 and +170.25 um.

## Channel macro

The macro is 951.0 x 634.5 um (0.603 mm2): the core on top, the bias network under it and the right-leg drive at the bottom, each centred on the core's axis, with a routing channel between each pair. Each block's ports drop on Metal4 from its edge to their net's Metal3 track in the channel. In each channel a table in `layout/channel.py` gives each net its slot, the ports that drop from the block above in the upper slots and those that rise from the block below in the lower ones, so that no two Metal4 drops of different nets meet; the script stops if two do, or if two nets of one slot overlap. outp and outn join the core to the right-leg drive on Metal4 columns beside the bias network.

| Pin | Edge | Metal | Net |
|---|---|---|---|
| inp, outp, gain, iref | left | Metal3 | electrode input A, output of A, gain select, bias reference |
| inn, outn, vref, rld | right | Metal3 | electrode input B, output of B, right-leg reference, right-leg drive |
| vdd, vss | both, in both channels | Metal3, 3 um straps | supply |

inp and inn reach the core along mirrored paths: the same slot of the upper channel from mirrored ports of the core to mirrored edges. The supply runs as 3 um Metal3 straps across both channels, joined by 3 um Metal4 columns at each side. The channel draws 19.9 uA at typ (release run of revision 86b08da), so a strap carries far below a milliampere.

## Abstract

`layout/abstract.py` writes build/layout/channel.lef from the macro's GDS: its size, each pin's Metal3 shapes, and on every metal one obstruction over all of that metal that is not a pin. The pins lie in a 2 um band at each side, which no other Metal3 enters, so the Metal3 obstruction leaves them free. The channel's configuration runs signoff's lef check on it.

## Floating nets of the extraction

Each extracted netlist holds floating nets, each tied to ground by an Rfloat: 90 in the core, 10 in the right-leg drive, 35 in the bias network and 135 in the macro. They are not wires. Each is the body of one poly resistor: Magic's extraction for the kit writes the resistor body (its pres or xres region) as a node of its own, with its capacitance to the substrate and to its neighbours and no connection, and signoff ties it down with an Rfloat. The kit's resistor model already carries each body's capacitance to the substrate at its terminals, so the netlists are left as they are; the couplings of the bodies to other nets are lost from them, 1 fF or less for each gain unit. `make rules` reads each extracted netlist and fails on any floating net that lies in no resistor body (PolyRes), or that cannot have a body of its own. signoff names a floating net after a point of it (net_X_Y in um), and a name such as net_149_38_41 reads two ways; the script gives each net a body that one of its readings lies in, such that no body has two nets. Every floating net of the four netlists is a body. The requirement of no Rfloat at all stays open in signoff/pending as a tool item.

## Probes and the extracted netlist

Transistors are renumbered by the extraction. The rails and output-sweep benches therefore run through benches/inner.py, which finds the fingers of a schematic device in the extracted netlist by their nets and width, and the stability bench breaks its loops by net: the transistor pins on an output, the gates on gpp and gpn, and the right-leg OTA's MIMs between rld and inv (its integrator).

The extraction sees no selft, so the npn13G2 of signoff's netlist carry the kit's self-heating, and the core's operating points failed with NaN temperatures at every corner. layout/extracted.py runs `signoff extract` on one cell and copies the schematic's selft=0 onto every npn13G2 of its netlist, and writes build/layout/CELL.spice, which every configuration names as the cell's extracted netlist. Nothing else in the netlist is changed.

## Verification

`make layout` draws the three blocks and the macro, extracts all four, writes the macro's abstract, renders the plots of the core and the macro, and runs the sign-off of each drawing: signoff/core.toml, signoff/rld.toml, signoff/bias.toml and signoff/channel.toml (DRC, LVS, capacitance extraction, the drawing's own row at the three corners on its extracted netlist, and its layout fault; for the macro, the lef check and the whole-channel gain at typ). The core's testbench, benches/core_bandwidth.sp, feeds the bias pins from current sources with 1 GOhm of source resistance and loads each output with 10 pF and the four rhigh segments of a right-leg averaging leg. The right-leg drive's testbench, benches/rld_block.sp, drives outp and outn from the body through 1 kOhm each, so the loop closes through the right-leg path and the body, and reads both the loop's crossover and the integrator's unity-gain frequency. The bias network's testbench, benches/bias.sp, loads each output with a copy of its next stage's input and ramps the supply and iref together. The macro's testbench, benches/channel_gain.sp, runs the whole extracted channel at gain 4 through the electrode models with the right-leg loop closed.

| Check | core | right-leg drive | bias network | channel macro |
|---|---|---|---|---|
| size (um) | 939.0 x 391.3 | 782.2 x 116.8 | 581.6 x 96.8 | 951.0 x 634.5 |
| DRC (kit deck, density and antennas aside) | no violation | no violation | no violation | no violation |
| LVS | 312 devices, 11 ports | 32 devices, 7 ports | 66 devices, 8 ports | 410 devices, 10 ports |
| extracted wiring capacitance | 12.5 pF | 1.74 pF | 3.52 pF | 18.5 pF |
| own row | gain-4 bandwidth 25.8 kHz at slow (at least 20 kHz); area 0.367 mm2 (at most 0.40) | loop crossover 1.34 kHz at slow, 1.91 kHz at typ, 2.95 kHz at fast (1.3 to 3.2 kHz) | block current error 0.25 % at fast (at most 2 %) | gain error -0.029 % at typ (±1 %) |
| layout fault | gain net's stubs without Via2, caught by LVS | vref's stubs without Via2, caught by LVS | ha's stubs without Via2, caught by LVS | none |
| abstract | | | | passes the lef check |
| LU.b and wide-metal spacing (layout/rules.py) | no violation | no violation | no violation | no violation |
| floating nets of the extracted netlist (layout/rules.py) | 90, each a resistor body | 10, each a resistor body | 35, each a resistor body | 135, each a resistor body |

These figures come from `signoff run signoff/CELL.toml --release` for each of the four configurations and from `make rules`, all on revision 86b08da. The core's wiring rose from 12.3 to 12.5 pF with the Metal4 columns that bring its ports to its bottom edge.

![core layout](../plots/layout.png)

## Failure: the right-leg drive's first row

The right-leg drive's first row was the unity-gain frequency of the integrator alone, from the mean of outp and outn to rld, held to the loop's window of 1.3 to 3.2 kHz. It missed at fast: 3274 Hz on the extracted block and 3287 Hz on the schematic. That figure is not the loop's crossover: the 100 kOhm protection resistor and the right-leg electrode against the 200 pF body lower the loop's crossover at fast to 2952 Hz on the same run. Integrator MIMs 4.5 % larger (73.4 um squares) met the first row in a scratch copy (3137 Hz at fast, 1328 Hz at slow), but the loop's crossover at slow, 1340 Hz on the same bench, scales with that capacitance and would have come to about 1280 Hz, under the window. The row is now the loop's crossover through the right-leg path and the body, with the core's common-mode path a unity copy of the body, which is the quantity that the architecture's window bounds; the integrator's unity-gain frequency is still printed.

## Failure: a port exit refused on a one-pin track

The first drawing of the right-leg drive stopped with "no room for outp to leave at the top edge". A port's exit column must stand over its track, and a track with one pin has both ends at that pin; the candidate place was snapped to the drawing grid and then compared with the track's ends with no tolerance, so the pin's own place was refused by a rounding error. The comparison now allows 1e-6 um.

## Failure: a bias net's name read two ways

A wider draft of the bias network failed `make rules` with three floating nets in no body of their own, although every floating net was a resistor body. signoff names a floating net after a point of it, and a name whose coordinates are whole microns, such as net_149_38_41, reads as (149.38, 41) or as (149, 38.41); the script took a net whose readings fell in two bodies as a violation. It now gives each net one body that one of its readings lies in, by a matching over all floating nets, and a net that no free body can take still fails.

## Failure: a net without a column
The first mirrored drawing failed LVS: the M2 and M2s quads' middle node (m2x) of each amplifier was open between the two rows of the quad. The router places a column for a net of A together with its twin's, and skips the twin when it comes to it, judging which of the two lies further left by the sum of their pins' x. The quad's pins are exactly symmetric, so both sums were zero to within rounding, and each net was taken as the one to skip. The comparison now rounds the sum and breaks a tie by name.

## Failure: crossing tracks beside different neighbours
The first mirrored drawing that passed LVS, a working copy that was not committed, gave the twins up to 38 fF of difference (vi 695 against 657 fF, ps3 81 against 46 fF; layout/twins.py) and a nominal CMRR of 113.2 dB at typ (`signoff sim signoff/turmic.toml cmrr --corner typ`). The tracks that cross the axis took the first free slots, so the input followers' vi and vfn tracks ran for 300 um beside ps3 on one side and beside other nets on the other: 32 fF of coupling to one amplifier's ps3 and 0.2 fF to the other's. The crossing tracks are now cut at their columns and nested above the rest, as the routing section says, and the largest difference fell to 6 fF (nominal CMRR 148.6 dB at typ, same command, on a core of 1126 by 375 um); with the columns of crossing nets moved near the crossing and the rows balanced into eight, to 2.2 fF. That drawing gives 139.0 dB, less than the intermediate one, so the totals of the table no longer rank the drawings: what sets the remaining common-mode conversion (couplings between particular nets, the unmirrored gain drive, the solver's accuracy at this level) was not looked into.

## Latch-up spacing of the output sources

The first drawing of the weak-inversion sources that feed the output followers (xmioa 80 um and xmoad 40 um, drawn with 20 um fingers) failed the kit's LU.a rule in four places: P+ in an NWell more than 20 um from an n-tie. The tie strip runs along one side of each finger, so a 20 um finger puts its far end beyond reach. The fix is 10 um fingers (ng 8 and 4), which changes neither W nor L.

## Failure: two layout builds at once
The first clean-clone CI run with two circuit faults failed the faults check: one fault's build stopped while loading the kit's PCell library, with `FileNotFoundError: /tmp/ntap1_code_pre.py`. The sign-off builds the fault copies at the same time, and the kit's library writes each preprocessed PCell module under a fixed name in the temp folder and deletes it after loading, so one build deleted the other's file. layout/core.py now gives the library a temp folder of its own for each build, removed at exit. Three builds started together in scratch copies then all finished.

## Failure: fault patches that no longer applied
After routing, writing and the size line moved into the shared module (revision 35644f1), a clean-clone CI run of revision 045e242 ended SIGNOFF FAIL for the right-leg drive and the bias network: the faults check could not apply either layout fault, since each patch's context was the block script's old routing lines. The sign-off runs each configuration's faults, so a change to a block script must be followed by its own configuration's run. Both patches now replace the shared routine's call with the same routing followed by the slip, and each is caught by LVS (`signoff run signoff/rld.toml` and `signoff run signoff/bias.toml` on revision 517a1e8).
