# Layout of the core

The core (both current-feedback amplifiers and the gain network) is drawn as one flat cell, `core`, by `layout/core.py`. The script reads every device's model, size and nets from the cfoa, gain_net and core schematics when it runs, and holds only the placement order by hand. Any device that the placement lists do not name is appended to the last row of its kind, so a resized or added device needs no edit of the script.

## Floorplan

The devices stand in rows. Amplifier A fills the left part of each row and amplifier B the right part, with the same order reversed and every device flipped, so the two are mirror images about the gain network in the middle. From the bottom, the rows hold the MIM capacitors (two rows), the resistors with the gain network's rppd array in the middle, the substrate NMOS (two rows), the isolated NMOS, the PMOS on vdd (two rows), the PMOS in wells of their own, and the npn13G2 row.

Each device terminal is brought up on Metal2 in its own column to a channel above its row. Each net has one horizontal Metal3 track in that channel, with a Via2 where its columns cross it. Nets that reach more than one channel, and the ports, continue on a Metal2 column beside the rows (the left side for nets mostly on the A side, the right side otherwise). Nothing crosses on one layer, so no router is needed. Tracks and side columns of nets that do not overlap share a slot. The ports are labelled on Metal3 at their side columns.

## Devices

| Device | Construction |
|---|---|
| hv NMOS, body vss | kit PCell, ptap1 strip along its whole width |
| hv NMOS, body not vss | in an isolbox with a contacted ring (cont_ring=O) tied to vdd, ptap1 strip inside on the body net |
| hv PMOS | own NWell with a 1 um ntap1 strip along its whole width on the body net, also where the body is vdd |
| npn13G2 | kit PCell, collector and base brought out on Metal1, emitter taken from its Metal2, a ptap1 beside it |
| rppd, rhigh | kit PCell, straight (b=0), standing upright |
| cap_cmim | kit PCell, top plate out on TopMetal1 to a TopVia1, bottom plate on a Metal5 tab, both taken down to Metal2 |

The nmosHV and pmosHV PCells join neither the fingers' sources and drains nor their gates. Every source and drain strip gets its own column, so the net's track straps them, and a poly bar over the fingers with one contact at its left end joins the gates. Large devices and the matched pairs are drawn as parallel units, which LVS merges.

A MIM device may not exceed 5625 um2 (MIM.g), so the schematic gives Cz as three 68 um units and the vfn rail capacitor as two 71 um units. The script would still split any larger capacitor into the fewest equal square units in parallel.

The isolbox is not in the schematic, so the isolation junctions are neither extracted nor simulated. Their capacitance is in the extracted netlist.

## Matched groups

| Group | Devices | Arrangement |
|---|---|---|
| amplifier halves | xa against xb | mirrored about the gain network |
| gain network | Rf (fa, fb), Rg (ga, gb), gain-4 branch (sa, sb) | 30 rppd units interdigitated, f, g and s in turn, one dummy at each end. Units fa, fb, ga and gb each have their centroid at the array's centre, and so does the gain-4 branch as a whole |
| Q3 | xq3a to xq3d of each amplifier | one row, a dummy npn13G2 at each end, with the eight clamp diodes beside it |
| vfn pass and copy | xmpn, xmcn | two units each, ABBA |
| vfp pass and copy | xmpp, xmcp | two units each, ABBA |
| M1 bias and vfp sense | xmb1 with xmsp, xmb1s with xmsps | two units each, ABBA in the shared row |
| input followers | xm1 of A and B, xm2 and xm2s of A and B | two units each, ABBA in the middle column |

The dummies have every terminal on vss. LVS drops them as shorted devices and reports the 310 devices of the schematic.

## Probes and the extracted netlist

The benches probe a few inner nets (vfp, vfn, nsp, nsn, b1, cl, oa, oc and z of each amplifier, and vna and vnb). The script labels each of them on Metal3 text at its first track, as xa_vfp and so on, so the extracted netlist keeps the names that the benches ask for. Transistors are renumbered by the extraction. The rails and output-sweep benches therefore run through benches/inner.py, which finds the fingers of a schematic device in the extracted netlist by their nets and width, and the stability bench breaks its loops by net (the transistor pins on an output, or the gates on gpp and gpn).

The extraction sees no selft, so the npn13G2 of signoff's netlist carry the kit's self-heating, and the operating points failed with NaN temperatures at every corner. layout/extracted.py runs `signoff extract`, copies the schematic's selft=0 onto every npn13G2, and writes build/layout/core.spice, which both configurations name as the core's extracted netlist. Nothing else in the netlist is changed.

## Verification

`make layout` writes `build/layout/core.gds`, renders the plot below and runs the core's own configuration, signoff/core.toml (DRC, LVS, capacitance extraction, and the gain-4 bandwidth row at the three corners on the extracted netlist). The testbench benches/core_bandwidth.sp feeds the bias pins from current sources with 1 GOhm of source resistance and loads each output with 10 pF and the four rhigh segments of a right-leg averaging leg.

| Check | Result |
|---|---|
| size | 1834.8 x 823.3 um |
| DRC (kit deck, density and antennas aside) | no violation |
| LVS | 310 devices and 11 ports match |
| extracted wiring capacitance | 36.1 pF in all |
| gain-4 bandwidth of the core alone, extracted | 23.6 kHz at fast, 24.3 kHz at most |
| layout fault (no Via2 on the gain pin's side column) | caught by LVS |
| LU.b and wide-metal spacing (layout/rules.py) | no violation |

These figures come from `make layout`, which runs `signoff run signoff/core.toml`, and from `make rules`, on this revision.

![core layout](../plots/layout.png)

The cell is far from compact. The two 440 um rhigh units set the height of the resistor row, and most of that row is empty.

## Latch-up spacing of the output sources

The first drawing of the weak-inversion sources that feed the output followers (xmioa 80 um and xmoad 40 um, drawn with 20 um fingers) failed the kit's LU.a rule in four places: P+ in an NWell more than 20 um from an n-tie. The tie strip runs along one side of each finger, so a 20 um finger puts its far end beyond reach. The fix is 10 um fingers (ng 8 and 4), which changes neither W nor L.

## Failure: two layout builds at once
The first clean-clone CI run with two circuit faults failed the faults check: one fault's build stopped while loading the kit's PCell library, with `FileNotFoundError: /tmp/ntap1_code_pre.py`. The sign-off builds the fault copies at the same time, and the kit's library writes each preprocessed PCell module under a fixed name in the temp folder and deletes it after loading, so one build deleted the other's file. layout/core.py now gives the library a temp folder of its own for each build, removed at exit. Three builds started together in scratch copies then all finished.
