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

The datasheet is `doc/datasheet.md`, the design notes are `doc/design.md` and `doc/notes/`, and the design review table is `doc/design_review.rst`.

## Results

These figures come from the sign-off run `signoff run signoff/turmic.toml` on this revision, at the typical, slow and fast corners. Every figure is from the schematic (transistors with estimated wire loads), since no layout is drawn yet. The run ends SIGNOFF OPEN, because every unmet row and every part not built yet is on `signoff/pending`.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| Supply current | at most 30 uA | 19.4 uA | typ | met, schematic |
| CMRR, 50 Hz, gain 4 | at least 80 dB | 185.8 dB | fast | met, schematic |
| CMRR, mismatch run | at least 80 dB | 94.3 dB | typ, sample 26 | met, schematic |
| Noise, 0.5 to 150 Hz, gain 4 | at most 8 uVrms | 8.12 uVrms | fast | missed, pending |
| Bandwidth, gain 2 | at least 20 kHz | 44.4 kHz | slow | met, schematic |
| Bandwidth, gain 4 | at least 20 kHz | 34.3 kHz | slow | met, schematic |
| Right-leg loop phase margin | at least 50 deg | 62.4 deg | fast | met, schematic |
| Offset, 3 sigma, gain 4 | ±9 mV | 5.6 mV | typ, 30 samples | met, schematic |
| Offset linearity, gain 2 | at most 1 % | 0.0005 % | slow | met, schematic |
| Verilog-A model agreement | at most 0.5 dB | not built | | pending |
| Main function, typical | ±1 % | -0.011 % | typ | met, schematic |
| Main function, every corner | ±2 % | -0.017 % | fast | met, schematic |
| Current-feedback loop phase margin | at least 45 deg | 57.9 deg | fast | met, schematic |
| Rail loop phase margin | at least 45 deg | 56.0 deg | fast | met, schematic |
| Right-leg OTA phase margin | at least 45 deg | 77.6 deg | slow | met, schematic |
| Start-up | at most 1000 us | 577 us | slow | met, schematic |
| CMRR stretch | at least 95 dB | 185.8 dB | fast | met, schematic |
| Bandwidth match stretch | 0.9 to 1.1 | 0.714 | fast | missed, gates nothing |

The project adds its own rows from the design review, each at the three corners:

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| Rail tracking, d vfp/d vp | at least 0.99 | 0.9992 | fast | met, schematic |
| Rail tracking, d vfn/d vp | at least 0.99 | 0.9959 | fast | met, schematic |
| Q3 collector-emitter, input 0 V to vdd | at most 1.4 V | 0.91 V | fast | met, schematic |
| Q3 collector-emitter, start-up | at most 1.4 V | 1.29 V | slow | met, schematic |
| Q3 collector-emitter, faults | at most 1.4 V | 1.29 V | slow | met, schematic |
| hv MOS gate-to-diffusion voltage | at most 3.3 V | 3.83 V | fast | missed, pending |
| hv MOS drain-source voltage | at most 3.3 V | 3.60 V | fast | missed, pending |
| Right-leg loop crossover | 1.3 to 3.2 kHz | 1.37 kHz, 3.06 kHz | slow, fast | met, schematic |
| Recovery after faults | at most 10 mV | 0.16 mV | slow | met, schematic |
| Output-pair current, least | at least 0.25 uA | 0.337 uA | slow | met, schematic |
| Output-pair current, largest | at most 1.0 uA | 0.364 uA | fast | met, schematic |

## Sign-off

The project needs `signoff`, the sign-off tool installed on the project's machines (`signoff help`). It judges every row of `signoff/turmic.toml` against the locked limits in `signoff/turmic.limits.toml` and prints one verdict as its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, with its reason and its best figure.

## Use

The machine must have ngspice 45, `signoff` and the IHP SG13G2 kit under `$PDK_ROOT`. The Python packages (numpy, matplotlib and pytest) install from PyPI.

Run the closed-loop response, noise, CMRR and whole-channel transient at one corner, with the plots in `doc/plots`:

    python3 -m pip install -r requirements.txt && make sim CORNER=typ

Run the tests of the measurement code:

    python3 -m pip install -r requirements.txt && make test

`make signoff` runs the whole sign-off, which takes about 5 minutes on 8 cores, and `make pending` prints the open items. The continuous-integration script `.ci/run` installs what the project uses and runs `signoff run` on each configuration in `signoff/`. It then prints `signoff/pending` and runs `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | one hand-written SPICE subcircuit per block (cfoa, gain_net, rld, bias) and the two levels above them (core, channel) |
| benches | ngspice decks of each row, the electrode model, the references and the loop-gain bench |
| measure | Python measurements on ngspice raw files: bandwidth, CMRR, noise integration, phase margin, device stress |
| tests | tests of the measurements, with their input decks in tests/cases |
| signoff | the sign-off configuration, the locked limits and the pending list |
| scripts | the plot script of `make sim` |
| doc | datasheet, design notes, design review table and plots |
