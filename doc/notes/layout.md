# Layout of the core

The core (both current-feedback amplifiers and the gain network) is drawn as one flat cell, `core`, by `layout/core.py`, which holds the placement table and the core's twin mapping. What later blocks will share is in `layout/common.py`: loading the kit's PCell library, reading a schematic, one block per device from the kit's PCells, stacks of resistors lying down, and the router of straight wires listed by net. The script reads every device's model, size and nets from the cfoa, gain_net and core schematics when it runs, and holds only the placement order by hand. A device that the table does not place stops the script with its name.

## Floorplan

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

Each device terminal is brought up on Metal2, in a stub of its own, to its net's Metal3 track in the channel above its row. A net with pins in more than one row has a Metal4 column near its pins that joins its tracks through a Via3 on each; the column stands where the tracks of all its rows together grow the least. Nothing crosses on one layer, so no router is needed. Tracks of nets that do not overlap share a slot.

The router is given the twin mapping of the core (a net of A and its image in B; a unit of the gain network's strings and its image) and keeps the wiring mirrored: a net and its twin share a slot, and their columns stand at mirrored places; a net of the core's own (vdd, vss, the gain drive's nets) that has pins on both sides gets a mirrored pair of columns. Only the nets that cross the axis (the input followers' nets, one net of each string of the gain network, vna and vnb, and the two taps of the gain-4 branch) cannot be mirrored, since a track and its image would lie on each other. Each of their tracks is cut at its net's column, so that the outer piece is mirrored like any other, and the inner pieces go above every other track within their reach: A's nets upwards and B's in the reverse order above them, with an empty slot below. Each crossing piece then sees the mirror image of its twin's neighbours. The stubs that reach the crossing pieces differ in length between the twins, and the gain drive on the axis is not mirrored.

Ports are Metal3 pins at the outer end of their net's lowest track. Every other net is labelled there with Metal3 text (xa_vfp and so on), so the extracted netlist keeps the schematic's names of all nets.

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

The five largest differences of the new drawing, from `python3 layout/twins.py --top 5`:

<!-- generated by layout/twins.py from build/layout/core.spice -->
| Net of A | Net of B | A (fF) | B (fF) | B - A (fF) |
|---|---|---:|---:|---:|
| xa_vfn | xb_vfn | 222.4 | 220.2 | -2.2 |
| xg_tap_a | xg_tap_b | 33.7 | 35.2 | +1.4 |
| xa_b1 | xb_b1 | 211.4 | 210.3 | -1.1 |
| xa_vfp | xb_vfp | 384.2 | 383.1 | -1.0 |
| xg_ga2 | xg_gb2 | 21.8 | 21.2 | -0.6 |

97 pairs, largest difference 2.2 fF

The largest difference left is 2.2 fF, on vfn, whose crossing pieces see mirrored neighbours but whose stubs to them differ in length. The common-mode rejection of the nominal extracted core at typ (gain 4, 50 Hz) rose from 100.5 dB (release run on revision 118b89f) to 139.0 dB (release run on revision bdae008; 139.1 and 139.2 dB at fast and slow), against 195.4 dB on the schematic, where only numerical error is left; the project's row cmrr_nominal_drawn holds it to at least 120 dB at typ. The worst sample of the mismatch run, which random mismatch sets, moved from 90.0 dB (fast, sample 12, revision 118b89f) to 90.03 dB (slow, sample 25, revision bdae008); the samples are new draws on the renumbered netlist. The stretch row (95 dB over every sample at every corner) is still missed, with 12 of the 90 samples under 95 dB: the drawing's own conversion of common mode, 10 dB under the worst sample's before, is now 49 dB under it, so mismatch alone sets the worst sample, and the symmetry did not move it.

## Floating nets of the extraction

The extracted netlist holds 90 floating nets, each tied to ground by an Rfloat. They are not wires: the core has 90 poly resistors (58 in the amplifiers, 30 in the gain network and two dummies), and each floating net is the body of one of them. Magic's extraction for the kit writes the resistor body (its pres or xres region) as a node of its own, with its capacitance to the substrate and to its neighbours and no connection, and signoff ties it down with an Rfloat. The old drawing had the same 90. The kit's resistor model already carries each body's capacitance to the substrate at its terminals, so the netlist is left as it is; the couplings of the bodies to other nets are lost from it, 1 fF or less for each gain unit. `make rules` reads the extracted netlist and fails on any floating net that lies in no resistor body (PolyRes), or on a second one in the same body; it passes with all 90 in bodies. The requirement of no Rfloat at all stays open in signoff/pending as a tool item.

## Probes and the extracted netlist

Transistors are renumbered by the extraction. The rails and output-sweep benches therefore run through benches/inner.py, which finds the fingers of a schematic device in the extracted netlist by their nets and width, and the stability bench breaks its loops by net (the transistor pins on an output, or the gates on gpp and gpn).

The extraction sees no selft, so the npn13G2 of signoff's netlist carry the kit's self-heating, and the operating points failed with NaN temperatures at every corner. layout/extracted.py runs `signoff extract`, copies the schematic's selft=0 onto every npn13G2, and writes build/layout/core.spice, which both configurations name as the core's extracted netlist. Nothing else in the netlist is changed.

## Verification

`make layout` writes `build/layout/core.gds`, renders the plot below and runs the core's own configuration, signoff/core.toml (DRC, LVS, capacitance extraction, the gain-4 bandwidth row at the three corners on the extracted netlist, the area row and the layout fault). The testbench benches/core_bandwidth.sp feeds the bias pins from current sources with 1 GOhm of source resistance and loads each output with 10 pF and the four rhigh segments of a right-leg averaging leg.

| Check | Result |
|---|---|
| size | 939.0 x 391.3 um, 0.367 mm2 (row core_area, at most 0.40 mm2) |
| DRC (kit deck, density and antennas aside) | no violation |
| LVS | 312 devices and 11 ports match |
| extracted wiring capacitance | 12.3 pF in all (36.1 pF before) |
| gain-4 bandwidth of the core alone, extracted | 22.8 kHz at fast, 23.9 kHz at most |
| layout fault (the gain net's stubs without Via2) | caught by LVS |
| LU.b and wide-metal spacing (layout/rules.py) | no violation |
| floating nets of the extracted netlist (layout/rules.py) | 90, every one a resistor body |

These figures come from `signoff run signoff/core.toml --release` and `make rules` on revision 39dea98.

![core layout](../plots/layout.png)

## Failure: a net without a column
The first mirrored drawing failed LVS: the M2 and M2s quads' middle node (m2x) of each amplifier was open between the two rows of the quad. The router places a column for a net of A together with its twin's, and skips the twin when it comes to it, judging which of the two lies further left by the sum of their pins' x. The quad's pins are exactly symmetric, so both sums were zero to within rounding, and each net was taken as the one to skip. The comparison now rounds the sum and breaks a tie by name.

## Failure: crossing tracks beside different neighbours
The first mirrored drawing that passed LVS, a working copy that was not committed, gave the twins up to 38 fF of difference (vi 695 against 657 fF, ps3 81 against 46 fF; layout/twins.py) and a nominal CMRR of 113.2 dB at typ (`signoff sim signoff/turmic.toml cmrr --corner typ`). The tracks that cross the axis took the first free slots, so the input followers' vi and vfn tracks ran for 300 um beside ps3 on one side and beside other nets on the other: 32 fF of coupling to one amplifier's ps3 and 0.2 fF to the other's. The crossing tracks are now cut at their columns and nested above the rest, as the routing section says, and the largest difference fell to 6 fF (nominal CMRR 148.6 dB at typ, same command, on a core of 1126 by 375 um); with the columns of crossing nets moved near the crossing and the rows balanced into eight, to 2.2 fF. That drawing gives 139.0 dB, less than the intermediate one, so the totals of the table no longer rank the drawings: what sets the remaining common-mode conversion (couplings between particular nets, the unmirrored gain drive, the solver's accuracy at this level) was not looked into.

## Latch-up spacing of the output sources

The first drawing of the weak-inversion sources that feed the output followers (xmioa 80 um and xmoad 40 um, drawn with 20 um fingers) failed the kit's LU.a rule in four places: P+ in an NWell more than 20 um from an n-tie. The tie strip runs along one side of each finger, so a 20 um finger puts its far end beyond reach. The fix is 10 um fingers (ng 8 and 4), which changes neither W nor L.

## Failure: two layout builds at once
The first clean-clone CI run with two circuit faults failed the faults check: one fault's build stopped while loading the kit's PCell library, with `FileNotFoundError: /tmp/ntap1_code_pre.py`. The sign-off builds the fault copies at the same time, and the kit's library writes each preprocessed PCell module under a fixed name in the temp folder and deletes it after loading, so one build deleted the other's file. layout/core.py now gives the library a temp folder of its own for each build, removed at exit. Three builds started together in scratch copies then all finished.
