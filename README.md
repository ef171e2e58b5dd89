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

These figures come from the release sign-off run `signoff run signoff/turmic.toml --release` on revision 118b89f, at the typical, slow and fast corners, which ended SIGNOFF PASS with all 34 rows met. Later revisions change only documents, the record and the pending list, and CI repeats the whole sign-off on each. The core (both amplifiers and the gain network) is drawn, and every bench simulates its extracted netlist (capacitance extraction of `build/layout/core.gds`), with the bias and right-leg blocks as schematics. The Source column says so for each row. The mismatch figures moved from those of the ratings revision (its release run on 1890330, whose circuit 35b960b keeps: offset 6.33 mV to 4.71 mV at fast, worst CMRR sample 89.2 dB to 90.0 dB). The fixed seeds now fall on a netlist with the gain drive's two new devices, and the samples are new draws: `signoff sim signoff/turmic.toml offset --corner typ --samples 3` gives -1.50, +1.14 and -1.57 mV on revision 35b960b and +1.07, -0.27 and -1.47 mV on revision 940a2a5.

| Row | Limit | Worst figure | Where | Source | Status |
|---|---|---|---|---|---|
| Supply current | at most 30 uA | 19.4 uA | typ | extracted core | met |
| CMRR, 50 Hz, gain 4 | at least 80 dB | 99.8 dB | slow | extracted core | met |
| CMRR, mismatch run | at least 80 dB | 90.0 dB | fast, sample 12 | extracted core, 30 samples per corner | met |
| Noise, 0.5 to 150 Hz, gain 4 | at most 8 uVrms | 5.07 uVrms | fast | extracted core | met |
| Bandwidth, gain 2 | at least 20 kHz | 33.2 kHz | slow | extracted core | met |
| Bandwidth, gain 4 | at least 20 kHz | 22.16 kHz | slow | extracted core | met |
| Right-leg loop phase margin | at least 50 deg | 61.5 deg | fast | extracted core | met |
| Offset, 3 sigma, gain 4 | ±9 mV | -4.71 mV (mean - 3 sigma) | fast, 30 samples | extracted core | met |
| Offset linearity, gain 2 | at most 1 % | 0.00035 % | slow | extracted core | met |
| Verilog-A model agreement, 1 Hz to 20 kHz, gain 4 | at most 0.5 dB | 0.182 dB | fast | model against extracted core | met |
| Main function, typical | ±1 % | -0.026 % | typ | extracted core | met |
| Main function, every corner | ±2 % | -0.034 % | slow | extracted core | met |
| Current-feedback loop phase margin | at least 45 deg | 53.1 deg | fast | extracted core | met |
| Rail loop phase margin | at least 45 deg | 50.1 deg | fast | extracted core | met |
| Right-leg OTA phase margin | at least 45 deg | 78.1 deg | slow | extracted core | met |
| Start-up | at most 1000 us | 416 us | slow | extracted core | met |
| CMRR stretch, mismatch run | at least 95 dB | 90.0 dB | fast, sample 12 | extracted core | missed, gates nothing |
| Bandwidth match stretch | 0.9 to 1.1 | 0.594 | fast | extracted core | missed, gates nothing |

The project adds its own rows from the design reviews, each at the three corners. The four rating rows run at 0 C and at 70 C at each corner, in place of the corner's own temperature, so that the 3.6 V supply is judged cold as well as hot:

| Row | Limit | Worst figure | Where | Source | Status |
|---|---|---|---|---|---|
| Current-feedback loop margin | at least 50 deg | 53.1 deg | fast | extracted core | met |
| Model transimpedance Rz, either amplifier | at least 100 MOhm | 60 GOhm | fast | extracted core | met |
| Model inverting-input resistance ri | at most 55 kOhm | 40.9 kOhm | fast | extracted core | met |
| Output-follower source margin, outputs 1.08 to 1.92 V | at least 0.05 V | 0.094 V | slow | extracted core | met |
| Rail tracking, d vfp/d vp | at least 0.99 | 0.9995 | fast | extracted core | met |
| Rail tracking, d vfn/d vp | at least 0.99 | 0.9965 | fast | extracted core | met |
| Q3 collector-emitter, input 0 V to vdd | at most 1.4 V | 0.89 V | fast | extracted core | met |
| Q3 collector-emitter, start-up | at most 1.4 V | 1.330 V | slow | extracted core | met |
| Q3 collector-emitter, faults | at most 1.4 V | 1.324 V | slow | extracted core | met |
| Q3 and clamp emitter-base reverse, faults | at most 1.0 V | 0.72 V | slow | extracted core | met |
| hv MOS gate-to-diffusion voltage, stress transient | at most 3.3 V | 3.09 V (3.03 V at 0 C) | fast, 70 C | extracted core | met |
| hv MOS drain-source voltage, stress transient | at most 3.3 V | 3.15 V (3.12 V at 0 C) | fast, 70 C | extracted core | met |
| hv MOS gate-to-diffusion voltage, DC operating point of both gain states | at most 3.3 V | 2.26 V (2.14 V at 0 C) | fast, 70 C | extracted core | met |
| hv MOS drain-source voltage, DC operating point of both gain states | at most 3.3 V | 2.92 V (2.82 V at 0 C) | fast, 70 C | extracted core | met |
| Recovery after faults | at most 10 mV | 0.36 mV | slow | extracted core | met |
| Output-pair current, least | at least 0.25 uA | 0.348 uA | slow | extracted core | met |
| Output-pair current, largest | at most 1.0 uA | 0.376 uA | fast | extracted core | met |
| Right-leg loop crossover | 1.3 to 3.2 kHz | 1.37 kHz, 3.06 kHz | slow, fast | extracted core | met |

Two circuit faults are planted in `signoff/turmic.toml`, each a patch in `tests/faults` applied to a copy of a cell: the output-pair device M4 at a tenth of its width, which the model's ri row must catch, and the diamond's input follower M1 at a tenth of its width, which the output-pair current row must catch on the short rails bench. Both were caught in the release run. A third fault, in the layout, is in the core's configuration. The core's own configuration, `signoff run signoff/core.toml --release` on revision 118b89f, ends SIGNOFF PASS: DRC clean, LVS matching 312 devices and 11 ports, 37.0 pF of extracted wiring, the planted layout fault caught, and a gain-4 bandwidth of 23.6 kHz at fast for the core alone on the extracted netlist (limit 20 kHz). The core is 1835 x 827 um (1.52 mm2). `make rules` finds no violation of LU.b or the wide-metal spacing rules. The crossings outside the locked corners (`make crossings`, doc/crossings.md) were run on revision 118b89f: all 91 runs, every bench of the table at all 13 crossings, met every row. Over the stress transient the largest figures are 3.09 V gate (fast_wcs) and 3.20 V drain to source (fs_cold_high and fs_hot_high, both at 70 C), and 3.13 V at 3.6 V and 0 C (fs_cold_high), where the ratings revision reached 3.56 V. At the DC points the largest are 2.32 V and 2.92 V. The least current-feedback margin is 51.4 deg (slow_bcs) and the least rail margin 50.1 deg (fast_hot_low).

![core layout](doc/plots/layout.png)

## Sign-off

The project needs `signoff`, the sign-off tool installed on the project's machines (`signoff help`). It judges every row of `signoff/turmic.toml` against the locked limits in `signoff/turmic.limits.toml` and prints one verdict as its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, with its reason and its best figure.

`signoff run --release` applies the release bars, under which nothing may be open. On revision 118b89f both configurations end SIGNOFF PASS under them: `signoff run signoff/turmic.toml --release` ends `SIGNOFF PASS turmic: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals`, and `signoff run signoff/core.toml --release` ends `SIGNOFF PASS core: 6 passed; not applicable: lef, rebuilt, goals`. The channel's run printed one note beside its verdict: the operating point of the whole-channel transient bench converged only by ngspice's transient fallback. That bench takes its figure from 0.1 to 0.3 s of its own transient. The note was not looked into further on this revision. Without the release bars, `.ci/run` on a clean clone of revision d12f8a5 with an empty HOME ends `SIGNOFF PASS core: 6 passed; not applicable: lef, rebuilt, goals` and `SIGNOFF PASS turmic: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals`, with all 34 rows of the channel met at the three corners, both circuit faults and the layout fault caught, `make rules` passing and 172 tests passing, in 16 minutes on 8 cores.

## Use

The machine must have ngspice 45, OpenVAF, `signoff` and the IHP SG13G2 kit under `$PDK_ROOT`. The Python packages (numpy, matplotlib, pytest and klayout) install from PyPI.

Draw the core, extract it and run its own sign-off (DRC, LVS, extraction, the core's bandwidth row and the layout fault), with the layout plot in `doc/plots`:

    python3 -m pip install -r requirements.txt && make layout

Run the closed-loop response, noise, CMRR and whole-channel transient at one corner, with the plots in `doc/plots`. The CMRR curve comes from mismatch samples that `make sim` draws at the same corner (eight by default, `SIM_SAMPLES=N` for another count), so it runs alone at any corner:

    make sim CORNER=typ

Build the Verilog-A model and run its agreement bench at one corner (the model's parameters from the extracted core, and the largest difference of the closed-loop magnitudes), then run the model alone for 30 s at both gains with the electrode offset drifting across its range, one electrode imbalanced and 50 Hz mains on the body. Each gain runs with the model's nominal common-mode gain and with that of the worst of 8 CMRR mismatch samples, which `make record` draws at the same corner. `make record` writes `doc/record.md` and `doc/plots/record.png`, lists any record that fails, and takes about 2 minutes; it runs outside CI:

    make model CORNER=typ && make record

Run the tests of the measurement code and of the layout rule script:

    python3 -m pip install -r requirements.txt && make test

`make signoff` runs the whole sign-off of the channel, which takes about 20 minutes on 8 cores. `make rules` measures the two layout rules of the project's own on the drawn core, `make crossings` runs the crossings outside the locked corners into `doc/crossings.md` (91 runs, three at a time, about 45 minutes on 8 cores), and `make pending` prints the open items. The continuous-integration script `.ci/run` installs what the project uses, draws and extracts the core, and runs `signoff run` on each configuration in `signoff/`. It then prints `signoff/pending` and runs `make rules` and `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | one hand-written SPICE subcircuit per block (cfoa, gain_net, rld, bias) and the two levels above them (core, channel) |
| benches | ngspice decks of each row, the electrode model, the references, the loop-gain bench, the model bench, the record deck and the runner that finds devices in the extracted core |
| layout | the core's layout script, its extraction step, the plot and the layout rule script |
| model | the Verilog-A model of one amplifier and the channel model around it |
| measure | Python measurements on ngspice raw files: bandwidth, CMRR, noise integration, phase margin, device stress over a transient and at the operating points of both gain states, the model's parameters and the record |
| tests | tests of the measurements and of the rule script, with their inputs in tests/cases and the planted faults in tests/faults |
| signoff | the two sign-off configurations, the locked limits and the pending list |
| crossings | the configuration of the runs outside the locked corners |
| scripts | the plot script of `make sim`, the record script of `make record` and the crossings script |
| doc | datasheet, design notes, design review table and plots |
