# Turmic ECG input channel

Turmic is a DC-coupled biopotential input channel for a wearable ECG patch on IHP SG13G2, supplied from one 3.3 V rail. It is an instrumentation amplifier of two current-feedback amplifiers that share one rppd gain network, with a right-leg drive that holds the body near the reference. A pin selects a gain of 2 or 4. The channel accepts ±300 mV of electrode offset at gain 2 and ±150 mV at gain 4. Turmic has no clocked logic: the gain pin drives the gain network's hv input stage directly, so no logic flow applies.

Each figure on this page names its source. "Extracted" means transistors, with the core (both amplifiers and the gain network) and the right-leg drive drawn and their extracted netlists simulated, and the bias network as its schematic. The bias network is drawn too: its extracted netlist is simulated by its own configuration and by the macro's gain row (Layout section), and the channel's benches keep its schematic because ngspice lost their operating points with it (an open item). "Extracted core" marks the benches that hold only the core and the bias network (the model, the rails and the output sweep). "Model" means the Verilog-A model of this page's model section. The figures come from the release sign-off run `signoff run signoff/turmic.toml --release` on revision 86b08da, at the three locked corners and, for the bandwidth, at each end of the supply and temperature ranges at each of them, unless a figure names another run. The curves are drawn by `scripts/plots.py` from the raw files of `make sim CORNER=typ` on revision 86b08da (extracted), the CMRR curves from the nominal run and the 8 mismatch samples that `make sim` draws, and the record's curves by `make record` on revision bdae008 (model).

## Pins

| Pin | Direction | Range | Function |
|---|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V, 0 V | one rail |
| inp, inn | input | 1.25 to 1.75 V in operation, 0 V to vdd tolerated | electrode inputs, each through 25 kOhm on chip and clamped about 0.3 V inside the rails |
| outp, outn | output | 1.08 to 1.92 V, 10 pF each | differential output |
| gain | digital input | 0 or vdd | low for gain 2, high for gain 4 |
| vref | input | 1.5 V | right-leg reference |
| iref | input | 1 uA into the pin | bias reference |
| rld | output | 0.3 V to vdd - 0.3 V | right-leg drive |

## Operating conditions

| Condition | Range |
|---|---|
| Supply | 3.0 to 3.6 V, one rail |
| Temperature | 0 to 70 C |
| Input common mode | 1.25 to 1.75 V in operation (the right-leg loop holds it near 1.4 V) |
| Electrode offset | ±300 mV at gain 2, ±150 mV at gain 4, split between the two electrodes |
| Electrodes | 51 kOhm parallel 47 nF each; the benches use balanced electrodes, and the model's record adds 51 kOhm parallel 47 nF to one lead |
| Output load | 10 pF on each output |
| iref | 1 uA into the pin, from a high-impedance source |
| vref | 1.5 V through 10 kOhm or less |
| Right-leg path | 100 kOhm in series with the rld pin, then the right-leg electrode |

## Electrical characteristics

Corners: typical (tt, 3.3 V, 27 C), slow (ss, 3.0 V, 0 C, resistors, capacitors and bipolars wcs), fast (ff, 3.6 V, 70 C, bcs). The bandwidth is also judged at 0 and 70 C and at 3.0 and 3.6 V with each corner's transistors and passives, and its rows give the worst of those twelve runs. Mismatch: 30 fixed-seed samples at each of the three corners. Crossings beyond these corners are in doc/crossings.md.

| Parameter | Condition | Limit | Worst | Corner |
|---|---|---|---|---|
| Supply current | 3.3 V, 27 C | at most 30 uA | 19.9 uA | typ |
| CMRR at 50 Hz | gain 4, right-leg loop open, mismatch run | at least 80 dB | 92.91 dB | slow, sample 25 |
| CMRR at 50 Hz, nominal | gain 4, right-leg loop open, no mismatch: the drawing's asymmetry alone | at least 120 dB (the project's own) | 139.4 dB | typ |
| Input noise, 0.5 to 150 Hz | gain 4 | at most 8 uVrms | 4.93 uVrms (3.96 slow) | fast |
| -3 dB bandwidth | gain 2, 0 to 70 C, 3.0 to 3.6 V | at least 20 kHz | 31.2 kHz (33.7 kHz at the slow corner) | slow, 70 C, 3.0 V |
| -3 dB bandwidth | gain 4, 0 to 70 C, 3.0 to 3.6 V | at least 20 kHz | 21.25 kHz (23.95 kHz at the slow corner) | slow, 70 C, 3.0 V |
| Offset, input-referred | gain 4, mean and 3 sigma of the mismatch run | ±9 mV | -5.72 to +4.80 mV | fast |
| Gain change over ±300 mV offset | gain 2 | at most 1 % | 0.00016 % | slow |
| Gain error, whole channel | gain 4, electrodes, right leg closed | ±1 % typ, ±2 % | -0.028 % typ, -0.036 % | typ, slow |
| Right-leg loop phase margin | electrode model | at least 50 deg | 61.7 deg | fast |
| Start-up to 10 mV | body from 0 V, supply ramp | at most 1000 us | 414 us | slow |
| Output range | each output, gain 2, every follower source saturated | 1.08 to 1.92 V | 0.093 V of source margin | slow |
| Model agreement | closed-loop magnitude, 1 Hz to 20 kHz, gain 4, model against extracted core | at most 0.5 dB | 0.196 dB | fast |
| Transimpedance Rz | open loop, either amplifier | at least 100 MOhm | 57 GOhm | fast |
| Inverting-input resistance ri | model parameter | at most 55 kOhm | 33.2 kOhm | fast |

All figures in the table are extracted, from the release run above; the output range, Rz and ri come from the extracted core with the bias network, and the model agreement compares the model with the extracted core. Every row of the table is met. Every hv MOS device stays within its 3.3 V rating at 0 C and at 70 C at each of the three corners, through start-up, gain toggles, a lead off and an input held at either rail (largest 3.14 V drain to source, fast at 70 C; 3.12 V at 0 C), and at the DC operating point of both gain states, where the nodes that only leakage sets have settled (largest 2.89 V). At the 13 crossings of doc/crossings.md (revision 86b08da) the largest figures are 3.19 V over the transient (fs at 3.6 V and 0 C) and 2.89 V at the DC points.

## Typical curves

Closed-loop differential response at both gains:

![closed-loop response](plots/bandwidth.png)

Input-referred noise density at gain 4, with the 0.5 to 150 Hz band shaded:

![noise](plots/noise.png)

CMRR at typ, right-leg loop open: the nominal extracted core, whose common-mode gain only the remaining differences between the two amplifiers' drawn wiring set (the largest difference of total capacitance between twin nets is 2.2 fF, layout note), beside the worst and the median of the 8 mismatch samples that `make sim` draws. Random mismatch sets the figure of every sample, 35 dB or more below the nominal curve at 50 Hz:

![cmrr](plots/cmrr.png)

Whole channel through the electrode models at gain 4, with 150 mV of split offset, a 1 mV 10 Hz signal and 50 Hz common mode coupled through 0.2 pF:

![channel](plots/channel.png)

The drawn core: amplifier B the mirror image of amplifier A, device for device and wire for wire except the few nets that cross the axis, with the gain network and the input followers on the axis (939 x 391 um, 0.367 mm2, from `python3 layout/core.py` and `signoff run signoff/core.toml --release` on revision 86b08da):

![layout](plots/layout.png)

The model's 30 s record at both gains, each with the nominal and the worst-sample common-mode gain (model, from `make record`, summary in doc/record.md): the outputs through the whole offset drift, the gain change across it, and the 50 Hz residue referred to the input, in 1 s windows:

![record](plots/record.png)

## Behavioural model

model/cfoa.va is a Verilog-A model of one current-feedback amplifier, compiled by OpenVAF (the model bench compiles it, and `make model CORNER=typ` leaves it in build/model/typ/cfoa.osdi). It is the closed-loop current-feedback expression of Tammam, Hayatleh, Barker and Terzopoulos, "Theoretical Study of the Circuit Architecture of the Basic CFOA and Testing Techniques" (Sections 4 and 5), written as its three elements:

- input buffer: vx = vp + kcm (vp - 1.5 V), behind ri in series with Li into the inverting input vn;
- Z node: Cz dvz/dt + (vz - vp)/Rz = in, where in is the current that leaves vn;
- output: a follower of vz behind ro.

In the gain-4 network it gives G / (1 + (Rf + ro)(1/Rz + s Cz)(1 + (ri + s Li) G/Rf)) to first order (the paper's equation 31 with Li of Section 5). model/channel.spice joins two of them with the gain network's own cell (cells/gain_net.spice) as `core_model`, and adds the right-leg loop as `channel_model`: the right-leg cell's rhigh averaging legs and 15.5 pF integrator about a behavioural OTA held at its design values (80 dB, 60 kHz unity gain), which are not extracted. Amplifier a takes +kcm and amplifier b -kcm, so the pair's common-mode-to-differential gain is 2 G kcm. The model is linear and continuous-time; it has no output limits, no input capacitance, no noise and no offset.

To use it, load the compiled model in the deck's .control section and include the kit's models for the gain network and the right-leg cell:

    .include model/channel.spice
    .include cells/gain_net.spice
    xch vdd 0 inp inn outp outn gain vref rld channel_model rz=58.9g cz=26.5p ri=30.3k li=0.309 ro=32.1k kcm=5.4e-8
    .control
    pre_osdi build/model/typ/cfoa.osdi
    ...

The parameters come from the model bench (benches/model.py, measure/model.py) on the extracted core at each corner:

- Rz and Cz from the open-loop transimpedance: each output is parted from the gain network above 1 Hz, and a current into the inverting input gives iin/vout = 1/Rz + j w Cz (Rz at 1 Hz, Cz from 10 Hz to 1 kHz);
- ro from a 100 nA load step on the open-loop output;
- ri and Li from the closed-loop gain-4 response with 25 and 50 kOhm added in series with both inverting inputs: for each, the values that give the measured magnitude from 1 Hz to 20 kHz, each then taken to no added resistance on the line through the two (design note "Model extraction" explains why the plain -3 dB reading is not used);
- kcm from the common-mode response at 50 Hz through balanced electrodes;
- Rf from one rppd unit of the gain network at the corner.

| Parameter | typ | slow | fast | Unit |
|---|---|---|---|---|
| Rz (mean of the two amplifiers) | 58.9 | 59.9 | 57.3 | GOhm |
| Cz | 26.5 | 29.1 | 23.8 | pF |
| ri | 30.3 | 29.3 | 33.2 | kOhm |
| Li | 0.309 | 0.365 | 0.284 | H |
| ro | 32.1 | 31.5 | 33.3 | kOhm |
| Common-mode-to-differential gain, 2 G kcm | -127.3 | -127.3 | -127.5 | dB |
| Rf, for reference | 150.2 | 164.5 | 136.3 | kOhm |
| Model agreement, 1 Hz to 20 kHz, gain 4 | 0.133 | 0.096 | 0.196 | dB |

The table is from the release run (extracted core, bias network's schematic). ri is an effective value that places the roll-off toward the bandwidth: the mid-band reading of the same response is higher, and the difference is the rail loops' response, which the expression has no term for. The common-mode gain is that of the nominal extracted core; the worst sample of the mismatch run has 92.91 dB of CMRR (slow, sample 25), and the record's own 8-sample run at typ is listed in doc/record.md.

The model's 30 s record (`make record`) puts 51 kOhm || 47 nF in series with the inn electrode, the one-lead imbalance of the common-mode rejection tests of the ECG standards (IEC 60601-2-47, ANSI/AAMI EC13), because the electrodes of a patch are never matched. It runs each gain with the nominal kcm and with the kcm of the least-CMRR sample of an 8-sample mismatch run of the CMRR bench at the same corner, taken as acm / (2 G) from that sample's 50 Hz responses, and lists both values.

## Layout

The channel is delivered as one macro, `channel`, drawn on IHP SG13G2 with Metal1 to TopMetal1. It is 951.0 x 634.5 um (0.603 mm2). The sizes, device counts and pins of this section come from the release runs of the four drawn configurations on revision 86b08da (`signoff run signoff/CELL.toml --release`). The core lies on top, the bias network under it and the right-leg drive at the bottom, all three centred on the core's axis, with a routing channel between each pair. Amplifier B is the mirror image of amplifier A about that axis, and the bias network feeds both from mirrored outputs.

![channel macro](plots/macro.png)

| Block | Cell | Size (um) | Area (mm2) | Contents |
|---|---|---|---|---|
| core | core | 939.0 x 391.3 | 0.367 | both current-feedback amplifiers and the gain network, 312 devices |
| bias network | bias | 581.6 x 96.8 | 0.056 | mirrors, replica and degeneration, 66 devices |
| right-leg drive | rld | 782.2 x 116.8 | 0.091 | OTA, integrator MIMs and the eight averaging legs, 32 devices |
| channel | channel | 951.0 x 634.5 | 0.603 | the three blocks, two routing channels and the supply straps |

Every pin lies on Metal3 in a 2 um band at the macro's left or right edge. The abstract (`build/layout/channel.lef`, written by `layout/abstract.py` from the drawing) gives each pin's shape and an obstruction over all other metal of each layer.

| Pin | Edge | Metal | Width |
|---|---|---|---|
| inp, outp, gain, iref | left | Metal3 | 0.4 um |
| inn, outn, vref, rld | right | Metal3 | 0.4 um |
| vdd, vss | left and right, two of each per edge | Metal3 | 3 um |

inp and inn reach the core along mirrored paths, and so do outp and outn between the core and the routing channel. The supply straps run across both routing channels and are joined by Metal4 columns at each side. The channel draws 19.9 uA at typ (release run), far below what a 0.4 um track carries.

## Application circuit

    right arm  o--[ electrode: 51k || 47n ]--------------------- inp
    left arm   o--[ electrode: 51k || 47n ]--------------------- inn       outp, outn --> differential ADC input
    right leg  o--[ electrode: 51k || 47n ]--[ 100 kOhm ]------- rld       (10 pF each)
                                                      1.5 V --[ <=10k ]-- vref
                                                    1 uA source -------> iref
                                              0 (gain 2) or vdd (gain 4) -- gain
                                                      3.0 to 3.6 V ------ vdd, 0 V -- vss

The right-leg loop integrates the mean of the two outputs against vref and drives the body through the 100 kOhm resistor, which also limits the current into the body if the rld pin reaches a rail. With the 200 pF of a body to ground, that resistor sets a pole near 8 kHz, above the loop's 1.36 to 3.05 kHz crossover (extracted). The body settles about 0.1 V below vref, by the diamond's own offset. The outputs are DC-coupled: the electrode offset appears at the outputs times the gain, within 1.08 to 1.92 V over the offset range. The common-mode rejection figures assume equal electrode impedances. An imbalance turns part of the body's common mode into a differential input, and the right-leg loop keeps that common mode small (the record, doc/record.md).

## Changes from the bipolar original

The floating-input-stage current-feedback amplifier was first built in a complementary bipolar process at ±5 V (doctoral thesis on bipolar current-feedback operational amplifiers with improved CMRR, offset and slew rate, Oxford Brookes University, Section 7.2, "The floating technique", Figure 7.1 and Table 7.1). Turmic carries it to a kit with one fast NPN and no matching PNP:

- **PMOS for PNP.** An hv PMOS replaces the PNP of the output pair (M4) and of the input follower (M1), because the kit has no matching PNP. An NMOS follower replaces the NPN input follower (M2), and a replica in the bias block sets its current so that its gate-source voltage equals Q3's base-emitter voltage. This holds the output-pair current to a ratio of iref across process.
- **MOS inputs for bipolar ones.** The inputs draw no base current from the 51 kOhm electrodes, so electrode offset and imbalance make no input-current error.
- **One rail for two.** The diamond floats on two rails, regulated about 0.8 V above and below the input by local loops, between 3.3 V and ground.
- **Microamp bias.** The whole channel draws 19.9 uA at the typical corner (release run) for a wearable patch. Flicker noise is therefore controlled by device area and by source degeneration of every current that reaches the Z node.

The floating stage is kept because it holds the npn13G2 output transistor near 0.75 V collector-emitter at any input in the operating range, below its 1.4 V minimum BVceo (SG13G2 Process Specification, Rev. 1.2, Section 3.1). The same floating removes the common-mode voltage from every device of the diamond, which is the source of the CMRR. A clamp of two diode-connected npn13G2 stages, each four devices in parallel, holds Q3 below 1.4 V outside the tracking range. The stress bench shows at most 1.27 V (slow, release run) through a 2 us supply ramp, a lead off and an input held at either rail, and the start-up bench 1.28 V (slow).
