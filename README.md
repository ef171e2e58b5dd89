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

These figures come from the release sign-off run `signoff run signoff/turmic.toml --release` on revision 86b08da, at the typical, slow and fast corners, which ended SIGNOFF PASS with all 37 rows met. The two bandwidth rows at each end of the supply and temperature ranges run the bandwidth bench at 0 and 70 C and at 3.0 and 3.6 V with each corner's transistors and passives, and the bandwidth rows below give the worst of those twelve runs. All three blocks are drawn: the core (both amplifiers and the gain network), the right-leg drive and the bias network. The benches simulate the extracted netlists of the core and the right-leg drive (capacitance extraction of `build/layout/core.gds` and `build/layout/rld.gds`) and the bias network's schematic, because with the bias network's extracted netlist ngspice lost the operating points of several benches (signoff/pending, bias_extracted; the operating-point note, ninth occurrence). The extracted bias network is simulated by its own configuration and by the macro's gain row, below. The Source column names the netlists of each row: "extracted core and rld" for the benches of the whole channel, and "extracted core" for those that hold only the core and the bias network (the model, rails and output-sweep benches). M1's bias source in each amplifier is 1.4 times the vfp sense device, which raises the output-pair current 1.2 times and holds the gain-4 bandwidth on the slow corner's passives at 70 C (design notes, bandwidth over temperature; the note on the bandwidth at 70 C). Against the release run of revision cf38664, before that change, the gain-4 bandwidth at slow moved from 21.67 to 23.95 kHz (at 70 C and 3.0 V, from 18.93 kHz in a run of the unchanged circuit on revision 5931b3c to 21.25 kHz), ri at fast from 40.7 to 33.2 kOhm, the output-pair current from between 0.348 and 0.375 uA to between 0.427 and 0.460 uA, the worst CMRR sample from 89.83 to 92.91 dB, the bandwidth ratio at fast from 0.590 to 0.640, the noise at fast from 5.07 to 4.93 uVrms, the offset's 3 sigma at fast from -5.29 to -5.72 mV, the current-feedback margin at fast from 56.5 to 53.5 deg, the rail margin at fast from 55.4 to 56.1 deg and the supply current from 19.4 to 19.9 uA.

| Row | Limit | Worst figure | Where | Source | Status |
|---|---|---|---|---|---|
| Supply current | at most 30 uA | 19.9 uA | typ | extracted core and rld | met |
| CMRR, 50 Hz, gain 4 | at least 80 dB | 139.4 dB | typ | extracted core and rld | met |
| CMRR, mismatch run | at least 80 dB | 92.91 dB | slow, sample 25 | extracted core and rld, 30 samples per corner | met |
| Noise, 0.5 to 150 Hz, gain 4 | at most 8 uVrms | 4.93 uVrms | fast | extracted core and rld | met |
| Bandwidth, gain 2, 0 to 70 C, 3.0 to 3.6 V | at least 20 kHz | 31.2 kHz (33.7 kHz at the slow corner) | slow, 70 C, 3.0 V | extracted core and rld | met |
| Bandwidth, gain 4, 0 to 70 C, 3.0 to 3.6 V | at least 20 kHz | 21.25 kHz (23.95 kHz at the slow corner) | slow, 70 C, 3.0 V | extracted core and rld | met |
| Right-leg loop phase margin | at least 50 deg | 61.7 deg | fast | extracted core and rld | met |
| Offset, 3 sigma, gain 4 | ±9 mV | -5.72 mV (mean - 3 sigma) | fast, 30 samples | extracted core and rld | met |
| Offset linearity, gain 2 | at most 1 % | 0.00016 % | slow | extracted core and rld | met |
| Verilog-A model agreement, 1 Hz to 20 kHz, gain 4 | at most 0.5 dB | 0.196 dB | fast | model against extracted core | met |
| Main function, typical | ±1 % | -0.028 % | typ | extracted core and rld | met |
| Main function, every corner | ±2 % | -0.036 % | slow | extracted core and rld | met |
| Current-feedback loop phase margin | at least 45 deg | 53.5 deg | fast | extracted core and rld | met |
| Rail loop phase margin | at least 45 deg | 56.1 deg | fast | extracted core and rld | met |
| Right-leg OTA phase margin | at least 45 deg | 77.5 deg | slow | extracted core and rld | met |
| Start-up | at most 1000 us | 414 us | slow | extracted core and rld | met |
| CMRR stretch, mismatch run | at least 95 dB | 92.91 dB | slow, sample 25 | extracted core and rld | missed, gates nothing |
| Bandwidth match stretch | 0.9 to 1.1 | 0.640 | fast | extracted core and rld | missed, gates nothing |

The project adds its own rows from the design reviews, each at the three corners but the drawing's CMRR row, which is judged at typ. The four rating rows run at 0 C and at 70 C at each corner, in place of the corner's own temperature, so that the 3.6 V supply is judged cold as well as hot:

| Row | Limit | Worst figure | Where | Source | Status |
|---|---|---|---|---|---|
| Current-feedback loop margin | at least 50 deg | 53.5 deg | fast | extracted core and rld | met |
| CMRR of the nominal extracted core, 50 Hz, gain 4 (typical corner only: it judges the drawing) | at least 120 dB | 139.4 dB | typ | extracted core and rld | met |
| Model transimpedance Rz, either amplifier | at least 100 MOhm | 57 GOhm | fast | extracted core | met |
| Model inverting-input resistance ri | at most 55 kOhm | 33.2 kOhm | fast | extracted core | met |
| Output-follower source margin, outputs 1.08 to 1.92 V | at least 0.05 V | 0.093 V | slow | extracted core | met |
| Rail tracking, d vfp/d vp | at least 0.99 | 0.9996 | fast | extracted core | met |
| Rail tracking, d vfn/d vp | at least 0.99 | 0.9968 | fast | extracted core | met |
| Q3 collector-emitter, input 0 V to vdd | at most 1.4 V | 0.84 V | fast | extracted core | met |
| Q3 collector-emitter, start-up | at most 1.4 V | 1.282 V | slow | extracted core and rld | met |
| Q3 collector-emitter, faults | at most 1.4 V | 1.274 V | slow | extracted core and rld | met |
| Q3 and clamp emitter-base reverse, faults | at most 1.0 V | 0.83 V | slow | extracted core and rld | met |
| hv MOS gate-to-diffusion voltage, stress transient | at most 3.3 V | 3.09 V (3.03 V at 0 C) | fast, 70 C | extracted core and rld | met |
| hv MOS drain-source voltage, stress transient | at most 3.3 V | 3.14 V (3.12 V at 0 C) | fast, 70 C | extracted core and rld | met |
| hv MOS gate-to-diffusion voltage, DC operating point of both gain states | at most 3.3 V | 2.26 V (2.14 V at 0 C) | fast, 70 C | extracted core and rld | met |
| hv MOS drain-source voltage, DC operating point of both gain states | at most 3.3 V | 2.89 V (2.79 V at 0 C) | fast, 70 C | extracted core and rld | met |
| Recovery after faults | at most 10 mV | 0.27 mV | slow | extracted core and rld | met |
| Output-pair current, least | at least 0.25 uA | 0.427 uA | slow | extracted core | met |
| Output-pair current, largest | at most 1.0 uA | 0.460 uA | fast | extracted core | met |
| Right-leg loop crossover | 1.3 to 3.2 kHz | 1.36 kHz, 3.05 kHz | slow, fast | extracted core and rld | met |

The drawn blocks and the macro each have a configuration of kind analog with one row of their own, each run with `--release` on revision 86b08da and each ending SIGNOFF PASS:

| Configuration | DRC | LVS | Wiring (extracted) | Row | Worst figure | Layout fault |
|---|---|---|---|---|---|---|
| signoff/core.toml | clean | 312 devices, 11 ports | 12.5 pF | gain-4 bandwidth of the core alone, at least 20 kHz; area at most 0.40 mm2 | 25.8 kHz (slow); 0.367 mm2 | gain net's stubs without Via2, caught by LVS |
| signoff/rld.toml | clean | 32 devices, 7 ports | 1.74 pF | right-leg loop crossover of the block alone, 1.3 to 3.2 kHz | 1.34 kHz (slow), 2.95 kHz (fast) | vref's stubs without Via2, caught by LVS |
| signoff/bias.toml | clean | 66 devices, 8 ports | 3.52 pF | block currents against iref, at most 2 % | 0.25 % (fast) | ha's stubs without Via2, caught by LVS |
| signoff/channel.toml | clean | 410 devices, 10 ports | 18.5 pF | whole-channel gain error at gain 4, 10 Hz, at typ, within ±1 % | -0.029 % | none listed |

The macro's LEF abstract passes signoff's lef check in the channel's configuration.

Two circuit faults are planted in `signoff/turmic.toml`, each a patch in `tests/faults` applied to a copy of a cell: the output-pair device M4 at a tenth of its width, which the model's ri row must catch, and the diamond's input follower M1 at a tenth of its width, which the output-pair current row must catch on the short rails bench. Both were caught in the release run. Each drawn block's configuration holds one layout fault, a patch to a copy of its layout script (the table above), and each was caught by LVS. Amplifier B is the mirror image of amplifier A, device for device and wire for wire but for the nets that cross the axis, and the largest difference of extracted capacitance between twin nets is 2.2 fF (doc/notes/layout.md, made by layout/twins.py). `make rules` finds no violation of LU.b or the wide-metal spacing rules in any drawing, and every floating net of the four extracted netlists lies in a poly resistor body of its own (90 in the core, 10 in the right-leg drive, 35 in the bias network, 135 in the macro); the extraction writes every resistor body as a net of its own, so a netlist without any Rfloat stays open in signoff/pending as a tool item. The crossings outside the locked corners (`make crossings`, doc/crossings.md) were run on revision 86b08da, with the right-leg drive extracted: all 91 runs, every bench of the table at all 13 crossings, met every row. Over the stress transient the largest figures are 3.10 V gate (fast_wcs, 70 C) and 3.19 V drain to source (fs_cold_high and fs_hot_high, both at 0 C). At the DC points the largest are 2.32 V and 2.89 V. The least current-feedback margin is 52.3 deg (slow_bcs, against 54.9 deg on revision cf38664, before M1's bias source was widened), the least rail margin 56.1 deg (fast_hot_low), and Q3 reaches 1.347 V collector to emitter over the faults at fs_cold_high (limit 1.4 V).

The channel macro, with the core on top, the bias network under it and the right-leg drive at the bottom (951.0 x 634.5 um; doc/datasheet.md, section Layout):

![channel macro](doc/plots/macro.png)

## Sign-off

The project needs `signoff`, the sign-off tool installed on the project's machines (`signoff help`). It judges every row of `signoff/turmic.toml` against the locked limits in `signoff/turmic.limits.toml` and prints one verdict as its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, with its reason and its best figure.

`signoff run --release` applies the release bars, under which nothing may be open. On revision 86b08da, `signoff run signoff/turmic.toml --release` ends `SIGNOFF PASS turmic: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals`, every operating point converging without ngspice's transient fallback, and `--release` runs of the four drawn configurations end `SIGNOFF PASS core: 6 passed; not applicable: lef, rebuilt, goals`, `SIGNOFF PASS rld: 6 passed; not applicable: lef, rebuilt, goals`, `SIGNOFF PASS bias: 6 passed; not applicable: lef, rebuilt, goals` and `SIGNOFF PASS channel: 6 passed; not applicable: rebuilt, goals, faults`. Without the release bars, `.ci/run` on a clean clone of revision 0e94382 beside a copy of shared, with an empty HOME, ends SIGNOFF PASS for all five configurations (turmic with all 37 rows met at the three corners and both circuit faults caught; core, rld and bias each with its layout fault caught; channel with its abstract passing the lef check), with `make rules` passing on all four drawings and 188 tests passing, in 32 minutes on 8 cores while the crossings ran beside it.

## Use

The machine must have ngspice 45, OpenVAF, `signoff` and the IHP SG13G2 kit under `$PDK_ROOT`. The Python packages (numpy, matplotlib, pytest and klayout) install from PyPI.

Draw the core, the right-leg drive and the bias network, place them in the channel macro, extract all four, write the macro's LEF abstract, and run the sign-off of each drawing (DRC, LVS, extraction, the block's own row and its layout fault, and for the macro the abstract and the whole-channel gain), with the plots of the core and the macro in `doc/plots`:

    python3 -m pip install -r requirements.txt && make layout

`make drawn` only draws, extracts and writes the abstract. The drawings, extracted netlists and the LEF are build outputs under `build/layout`, never committed.

Run the closed-loop response, noise, CMRR and whole-channel transient at one corner, with the plots in `doc/plots`. The CMRR curve comes from mismatch samples that `make sim` draws at the same corner (eight by default, `SIM_SAMPLES=N` for another count), so it runs alone at any corner:

    make sim CORNER=typ

Build the Verilog-A model and run its agreement bench at one corner (the model's parameters from the extracted core, and the largest difference of the closed-loop magnitudes), then run the model alone for 30 s at both gains with the electrode offset drifting across its range, one electrode imbalanced and 50 Hz mains on the body. Each gain runs with the model's nominal common-mode gain and with that of the worst of 8 CMRR mismatch samples, which `make record` draws at the same corner. `make record` writes `doc/record.md` and `doc/plots/record.png`, lists any record that fails, and takes about 2 minutes; it runs outside CI:

    make model CORNER=typ && make record

Run the tests of the measurement code, the loop-gain bench's loop breaking, the layout rule script and the twin-net script:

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
| tests | tests of the measurements, of the loop-gain bench's loop breaking, of the rule script and of the twin-net script, with their inputs in tests/cases and the planted faults in tests/faults |
| signoff | the sign-off configurations (the channel's rows, the core, the right-leg drive, the bias network and the channel macro), the locked limits and the pending list |
| crossings | the configuration of the runs outside the locked corners |
| scripts | the plot script of `make sim`, the record script of `make record` and the crossings script |
| doc | datasheet, design notes, design review table and plots |
