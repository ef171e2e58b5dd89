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

A MIM device may not exceed 5625 um2 (MIM.g). A capacitor larger than that is drawn as the fewest equal square units in parallel, which changes its area by under 0.1 %.

The isolbox is not in the schematic, so the isolation junctions are neither extracted nor simulated. Their capacitance is in the extracted netlist.

## Matched groups

| Group | Devices | Arrangement |
|---|---|---|
| amplifier halves | xa against xb | mirrored about the gain network |
| gain network | Rf (fa, fb), Rg (ga, gb), gain-4 branch (sa, sb) | 30 rppd units interdigitated, f, g and s in turn, one dummy at each end. Units fa, fb, ga and gb each have their centroid at the array's centre, and so does the gain-4 branch as a whole |
| Q3 | xq3a to xq3d of each amplifier | one row, a dummy npn13G2 at each end |
| vfn pass and copy | xmpn, xmcn | two units each, ABBA |
| vfp pass and copy | xmpp, xmcp | two units each, ABBA |
| M1 bias and vfp sense | xmb1 with xmsp, xmb1s with xmsps | two units each, ABBA in the shared row |
| input followers | xm1 of A and B, xm2 and xm2s of A and B | two units each, ABBA in the middle column |

The dummies have every terminal on vss. LVS drops them as shorted devices and reports the 212 devices of the schematic.

## Verification

`make layout` writes `build/layout/core.gds`, renders the plot below and runs the core's own configuration, signoff/core.toml (DRC, LVS, capacitance extraction, and the gain-4 bandwidth row at the three corners on the extracted netlist). The testbench benches/core_bandwidth.sp feeds the bias pins from current sources with 1 GOhm of source resistance and loads each output with 10 pF and the four rhigh segments of a right-leg averaging leg.

| Check | Result |
|---|---|
| size | 941 x 797 um |
| DRC (kit deck, density and antennas aside) | no violation |
| LVS | 212 devices and 11 ports match, with the wire-load estimate capacitors taken out of the schematics |
| extracted wiring capacitance | 15.8 pF in all |
| gain-4 bandwidth, extracted | 40.9 kHz typical, 38.1 kHz slow, 44.5 kHz fast |
| gain-4 bandwidth, schematic | 39.5 kHz typical |

![core layout](../plots/layout.png)

The cell is far from compact. The two 440 um rhigh units set the height of the resistor row, and most of that row is empty.
