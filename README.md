# Turmic

Turmic is a DC-coupled ECG input channel on IHP SG13G2, supplied from one 3.3 V rail. Two current-feedback amplifiers with floating diamond input stages share one rppd gain network, which sets a gain of 2 or 4 by pin. A Miller OTA drives the right leg toward a 1.5 V reference, and a cascoded mirror network distributes a 1 uA reference current. The channel holds 80 dB of CMRR at 50 Hz and accepts ±300 mV of electrode offset at gain 2.

```
                   electrode                    +---------+ outp
 inp --[51k||47n]--------------------------->| cfoa A  |----+-------------------->
                                             +----+----+    |  rhigh
                                           vn_a   |  Rf Rg Rf  |              +---------+
                                   gain ------->  gain_net     +--- mean ---->| rld OTA |--> rld --[100k]--[51k||47n]--> body
                                           vn_b   |            |  rhigh       +----^----+
 inn --[51k||47n]--------------------------->+----+----+    |                    vref
                                             | cfoa B  |----+-------------------->
                                             +---------+ outn
 iref --> bias --> every block
```

The datasheet is `doc/datasheet.md`, the design notes are `doc/design.md` and `doc/notes/`, and the design review table is `doc/design_review.rst`. The behavioural model is `model/cfoa.va` (one amplifier, Verilog-A) and `model/channel.spice` (the channel around it); the record of the model is `doc/record.md`.

Turmic has no clocked logic. The gain pin drives the gain network's hv input stage directly, so no logic bench or OpenROAD flow applies, and the sign-off's N/A reason says so.

## Results

These figures come from the release sign-off run `signoff run signoff/turmic.toml --release` on revision bdae008, at the typical, slow and fast corners, which ended SIGNOFF PASS with all 35 rows met. Later revisions change no cell, bench or drawing (documents, the record, the plots, and the scripts and tests that report on the drawing), and CI repeats the whole sign-off on each. The core (both amplifiers and the gain network) is drawn, and every bench simulates its extracted netlist (capacitance extraction of `build/layout/core.gds`), with the bias and right-leg blocks as schematics. The Source column says so for each row. The core was redrawn on revision 39dea98 (compact, and amplifier B the mirror image of A, wire for wire). The extraction numbers its devices anew, and the large devices are drawn as more units, so the fixed seeds fall on new mismatch draws: the worst CMRR sample is now sample 25 at slow (90.03 dB) where it was sample 12 at fast (90.0 dB), and the offset's 3 sigma at fast moved from -4.71 to -5.20 mV. The nominal extracted CMRR at typ, which only the drawing's asymmetry sets, rose from 100.5 dB to 139.0 dB.

| Row | Limit | Worst figure | Where | Source | Status |
|---|---|---|---|---|---|
| Supply current | at most 30 uA | 19.4 uA | typ | extracted core | met |
| CMRR, 50 Hz, gain 4 | at least 80 dB | 139.0 dB | typ | extracted core | met |
| CMRR, mismatch run | at least 80 dB | 90.03 dB | slow, sample 25 | extracted core, 30 samples per corner | met |
| Noise, 0.5 to 150 Hz, gain 4 | at most 8 uVrms | 5.07 uVrms | fast | extracted core | met |
| Bandwidth, gain 2 | at least 20 kHz | 32.0 kHz | slow | extracted core | met |
| Bandwidth, gain 4 | at least 20 kHz | 21.68 kHz | slow | extracted core | met |
| Right-leg loop phase margin | at least 50 deg | 61.5 deg | fast | extracted core | met |
| Offset, 3 sigma, gain 4 | ±9 mV | -5.20 mV (mean - 3 sigma) | fast, 30 samples | extracted core | met |
| Offset linearity, gain 2 | at most 1 % | 0.00035 % | slow | extracted core | met |
| Verilog-A model agreement, 1 Hz to 20 kHz, gain 4 | at most 0.5 dB | 0.156 dB | fast | model against extracted core | met |
| Main function, typical | ±1 % | -0.026 % | typ | extracted core | met |
| Main function, every corner | ±2 % | -0.034 % | slow | extracted core | met |
| Current-feedback loop phase margin | at least 45 deg | 56.5 deg | fast | extracted core | met |
| Rail loop phase margin | at least 45 deg | 55.4 deg | fast | extracted core | met |
| Right-leg OTA phase margin | at least 45 deg | 78.1 deg | slow | extracted core | met |
| Start-up | at most 1000 us | 405 us | slow | extracted core | met |
| CMRR stretch, mismatch run | at least 95 dB | 90.03 dB | slow, sample 25 | extracted core | missed, gates nothing |
| Bandwidth match stretch | 0.9 to 1.1 | 0.591 | fast | extracted core | missed, gates nothing |

The project adds its own rows from the design reviews, each at the three corners but the drawing's CMRR row, which is judged at typ. The four rating rows run at 0 C and at 70 C at each corner, in place of the corner's own temperature, so that the 3.6 V supply is judged cold as well as hot:

| Row | Limit | Worst figure | Where | Source | Status |
|---|---|---|---|---|---|
| Current-feedback loop margin | at least 50 deg | 56.5 deg | fast | extracted core | met |
| CMRR of the nominal extracted core, 50 Hz, gain 4 (typical corner only: it judges the drawing) | at least 120 dB | 139.0 dB | typ | extracted core | met |
| Model transimpedance Rz, either amplifier | at least 100 MOhm | 60 GOhm | fast | extracted core | met |
| Model inverting-input resistance ri | at most 55 kOhm | 40.7 kOhm | fast | extracted core | met |
| Output-follower source margin, outputs 1.08 to 1.92 V | at least 0.05 V | 0.094 V | slow | extracted core | met |
| Rail tracking, d vfp/d vp | at least 0.99 | 0.9995 | fast | extracted core | met |
| Rail tracking, d vfn/d vp | at least 0.99 | 0.9965 | fast | extracted core | met |
| Q3 collector-emitter, input 0 V to vdd | at most 1.4 V | 0.89 V | fast | extracted core | met |
| Q3 collector-emitter, start-up | at most 1.4 V | 1.282 V | slow | extracted core | met |
| Q3 collector-emitter, faults | at most 1.4 V | 1.276 V | typ | extracted core | met |
| Q3 and clamp emitter-base reverse, faults | at most 1.0 V | 0.83 V | slow | extracted core | met |
| hv MOS gate-to-diffusion voltage, stress transient | at most 3.3 V | 3.09 V (3.03 V at 0 C) | fast, 70 C | extracted core | met |
| hv MOS drain-source voltage, stress transient | at most 3.3 V | 3.14 V (3.12 V at 0 C) | fast, 70 C | extracted core | met |
| hv MOS gate-to-diffusion voltage, DC operating point of both gain states | at most 3.3 V | 2.26 V (2.14 V at 0 C) | fast, 70 C | extracted core | met |
| hv MOS drain-source voltage, DC operating point of both gain states | at most 3.3 V | 2.92 V (2.82 V at 0 C) | fast, 70 C | extracted core | met |
| Recovery after faults | at most 10 mV | 0.35 mV | slow | extracted core | met |
| Output-pair current, least | at least 0.25 uA | 0.348 uA | slow | extracted core | met |
| Output-pair current, largest | at most 1.0 uA | 0.376 uA | fast | extracted core | met |
| Right-leg loop crossover | 1.3 to 3.2 kHz | 1.37 kHz, 3.06 kHz | slow, fast | extracted core | met |

Two circuit faults are planted in `signoff/turmic.toml`, each a patch in `tests/faults` applied to a copy of a cell: the output-pair device M4 at a tenth of its width, which the model's ri row must catch, and the diamond's input follower M1 at a tenth of its width, which the output-pair current row must catch on the short rails bench. Both were caught in the release run. A third fault, in the layout, is in the core's configuration: the gain net's stubs drawn without their Via2. The core's own configuration, `signoff run signoff/core.toml --release` on revision 39dea98, ends SIGNOFF PASS: DRC clean, LVS matching 312 devices and 11 ports, 12.3 pF of extracted wiring (37.0 pF before the redraw), the planted layout fault caught, a gain-4 bandwidth of 22.8 kHz at fast for the core alone on the extracted netlist (limit 20 kHz), and an area of 0.367 mm2 (row core_area, at most 0.40 mm2). The core is 939 x 391 um, where it was 1835 x 827 um (1.52 mm2). Amplifier B is the mirror image of amplifier A, device for device and wire for wire but for the nets that cross the axis, and the largest difference of extracted capacitance between twin nets is 2.2 fF, where it was 83 fF (doc/notes/layout.md, made by layout/twins.py). `make rules` finds no violation of LU.b or the wide-metal spacing rules, and each of the extracted netlist's 90 floating nets lies in one of the core's 90 poly resistor bodies; the extraction writes every resistor body as a net of its own, so a netlist without any Rfloat stays open in signoff/pending as a tool item. The crossings outside the locked corners (`make crossings`, doc/crossings.md) were run on revision bdae008: all 91 runs, every bench of the table at all 13 crossings, met every row. Over the stress transient the largest figures are 3.10 V gate (fast_wcs, 70 C) and 3.17 V drain to source (fs_cold_high and fs_hot_high, both at 0 C). At the DC points the largest are 2.32 V and 2.92 V. The least current-feedback margin is 54.9 deg (slow_bcs) and the least rail margin 55.4 deg (fast_hot_low). Q3 reaches 1.371 V collector to emitter over the faults at fs_cold_high, the thinnest margin of the crossings (limit 1.4 V).

![core layout](doc/plots/layout.png)

## Sign-off

The project needs `signoff`, the sign-off tool installed on the project's machines (`signoff help`). It judges every row of `signoff/turmic.toml` against the locked limits in `signoff/turmic.limits.toml` and prints one verdict as its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, with its reason and its best figure.

`signoff run --release` applies the release bars, under which nothing may be open. `signoff run signoff/turmic.toml --release` on revision bdae008 ends `SIGNOFF PASS turmic: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals`, and `signoff run signoff/core.toml --release` on revision 39dea98 ends `SIGNOFF PASS core: 6 passed; not applicable: lef, rebuilt, goals` (bdae008 changes only the CMRR and channel benches, which the core's configuration does not run). The first release run of the redrawn core, on 39dea98, ended SIGNOFF FAIL: three CMRR mismatch samples at fast and the whole-channel bench at fast lost their operating points, and the fallback gave 49.5 to 58.7 dB (design note on the operating point, eighth occurrence). Both benches now use KLU, the CMRR bench with the transient fallback turned off, and every operating point of the release run on bdae008 converged without the fallback. Without the release bars, `.ci/run` on a clean clone of revision fb8971d beside a copy of shared, with an empty HOME, ends `SIGNOFF PASS core: 6 passed; not applicable: lef, rebuilt, goals` and `SIGNOFF PASS turmic: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals`, with all 35 rows of the channel met at the three corners, both circuit faults and the layout fault caught, `make rules` passing (all 90 floating nets in resistor bodies) and 183 tests passing, in 22 minutes on 8 cores.

## Use

The machine must have ngspice 45, OpenVAF, `signoff` and the IHP SG13G2 kit under `$PDK_ROOT`. The Python packages (numpy, matplotlib, pytest and klayout) install from PyPI.

Draw the core, the right-leg drive and the bias network, place them in the channel macro, extract all four, write the macro's LEF abstract, and run the sign-off of each drawing (DRC, LVS, extraction, the block's own row and its layout fault, and for the macro the abstract and the whole-channel gain), with the plots of the core and the macro in `doc/plots`:

    python3 -m pip install -r requirements.txt && make layout

`make drawn` only draws, extracts and writes the abstract. The drawings, extracted netlists and the LEF are build outputs under `build/layout`, never committed.

Run the closed-loop response, noise, CMRR and whole-channel transient at one corner, with the plots in `doc/plots`. The CMRR curve comes from mismatch samples that `make sim` draws at the same corner (eight by default, `SIM_SAMPLES=N` for another count), so it runs alone at any corner:

    make sim CORNER=typ

Build the Verilog-A model and run its agreement bench at one corner (the model's parameters from the extracted core, and the largest difference of the closed-loop magnitudes), then run the model alone for 30 s at both gains with the electrode offset drifting across its range, one electrode imbalanced and 50 Hz mains on the body. Each gain runs with the model's nominal common-mode gain and with that of the worst of 8 CMRR mismatch samples, which `make record` draws at the same corner. `make record` writes `doc/record.md` and `doc/plots/record.png`, lists any record that fails, and takes about 2 minutes; it runs outside CI:

    make model CORNER=typ && make record

Run the tests of the measurement code, the layout rule script and the twin-net script:

    python3 -m pip install -r requirements.txt && make test

`make signoff` runs the whole sign-off of the channel, which takes about 20 minutes on 8 cores. `make rules` measures the two layout rules of the project's own on every drawing and checks that every floating net of each extracted netlist is a poly resistor's body, `make crossings` runs the crossings outside the locked corners into `doc/crossings.md` (91 runs, three at a time, about 45 minutes on 8 cores), and `make pending` prints the open items. The continuous-integration script `.ci/run` installs what the project uses, runs `make drawn`, and runs `signoff run` on each configuration in `signoff/`. It then prints `signoff/pending` and runs `make rules` and `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | one hand-written SPICE subcircuit per block (cfoa, gain_net, rld, bias) and the two levels above them (core, channel) |
| benches | ngspice decks of each row and of each drawn block's own row, the electrode model, the references, the loop-gain bench, the model bench, the record deck and the runner that finds devices in the extracted core |
| layout | one layout script for each drawn block (core, rld, bias) and for the channel macro, the drawing module they share (kit, device blocks, placement tables, straight wires by net), the extraction step, the LEF abstract writer, the plot, the layout rule script and the twin-net capacitance script |
| model | the Verilog-A model of one amplifier and the channel model around it |
| measure | Python measurements on ngspice raw files: bandwidth, CMRR, noise integration, phase margin, device stress over a transient and at the operating points of both gain states, the model's parameters and the record |
| tests | tests of the measurements and of the rule script, with their inputs in tests/cases and the planted faults in tests/faults |
| signoff | the sign-off configurations (the channel's rows, the core, the right-leg drive, the bias network and the channel macro), the locked limits and the pending list |
| crossings | the configuration of the runs outside the locked corners |
| scripts | the plot script of `make sim`, the record script of `make record` and the crossings script |
| doc | datasheet, design notes, design review table and plots |
