# Turmic ECG input channel

Turmic is a DC-coupled biopotential input channel for a wearable ECG patch on IHP SG13G2, supplied from one 3.3 V rail. It is an instrumentation amplifier of two current-feedback amplifiers that share one rppd gain network, with a right-leg drive that holds the body near the reference. A pin selects a gain of 2 or 4. The channel accepts ±300 mV of electrode offset at gain 2 and ±150 mV at gain 4.

Every figure on this page is from transistors, with the core (both amplifiers and the gain network) drawn and its extracted netlist simulated, and the bias and right-leg blocks as schematics with estimated wire loads. None is from a behavioural model. The figures come from the sign-off run named in the README, `signoff run signoff/turmic.toml`, at the three locked corners. The curves are drawn by `scripts/plots.py` from the raw files of `make sim CORNER=typ` and, for CMRR, from the mismatch samples of that sign-off run.

## Pins

| Pin | Direction | Range | Function |
|---|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V, 0 V | one rail |
| inp, inn | input | 1.25 to 1.75 V in operation, 0 V to vdd tolerated | electrode inputs |
| outp, outn | output | 1.08 to 1.92 V, 10 pF each | differential output |
| gain | digital input | 0 or vdd | low for gain 2, high for gain 4 |
| vref | input | 1.5 V | right-leg reference |
| iref | input | 1 uA into the pin | bias reference |
| rld | output | 0.3 V to vdd - 0.3 V | right-leg drive |

## Electrical characteristics

Corners: typical (tt, 3.3 V, 27 C), slow (ss, 3.0 V, 0 C, resistors, capacitors and bipolars wcs), fast (ff, 3.6 V, 70 C, bcs). Mismatch: 30 fixed-seed samples at each of the three corners. Crossings beyond these corners are in doc/crossings.md.

| Parameter | Condition | Limit | Worst | Corner |
|---|---|---|---|---|
| Supply current | 3.3 V, 27 C | at most 30 uA | 17.5 uA | typ |
| CMRR at 50 Hz | gain 4, right-leg loop open, mismatch run | at least 80 dB | 91.1 dB | slow, sample 27 |
| Input noise, 0.5 to 150 Hz | gain 4 | at most 8 uVrms | 5.06 uVrms (4.06 slow) | fast |
| -3 dB bandwidth | gain 2 | at least 20 kHz | 38.4 kHz | slow |
| -3 dB bandwidth | gain 4 | at least 20 kHz | 26.95 kHz | slow |
| Offset, input-referred | gain 4, 3 sigma of the mismatch run | ±9 mV | 5.2 mV | fast |
| Gain change over ±300 mV offset | gain 2 | at most 1 % | 0.0004 % | slow |
| Gain error, whole channel | gain 4, electrodes, right leg closed | ±1 % typ, ±2 % | -0.025 % typ, -0.033 % | typ, slow |
| Right-leg loop phase margin | electrode model | at least 50 deg | 62.5 deg | fast |
| Start-up to 10 mV | body from 0 V, supply ramp | at most 1000 us | 515 us | slow |
| Output range | each output, gain 2, every follower source saturated | 1.08 to 1.92 V | 0.096 V of source margin | slow |

Every row of the table is met. The gate and drain stress of the hv MOS devices while an input is held at a rail (3.82 V and 3.60 V at fast, against 3.3 V) is open, with three recorded attempts in the design notes.

## Typical curves

Closed-loop differential response at both gains:

![closed-loop response](plots/bandwidth.png)

Input-referred noise density at gain 4, with the 0.5 to 150 Hz band shaded:

![noise](plots/noise.png)

CMRR of the worst and the median of the 30 mismatch samples at typ, right-leg loop open. The nominal netlist is exactly symmetric, so its CMRR is numerical and is not shown:

![cmrr](plots/cmrr.png)

Whole channel through the electrode models at gain 4, with 150 mV of split offset, a 1 mV 10 Hz signal and 50 Hz common mode coupled through 0.2 pF:

![channel](plots/channel.png)

The drawn core, both amplifiers mirrored about the gain network (1182 x 811 um):

![layout](plots/layout.png)

## Changes from the bipolar original

The floating-input-stage current-feedback amplifier was first built in a complementary bipolar process at ±5 V. Turmic carries it to a kit with one fast NPN and no matching PNP:

- **PMOS for PNP.** An hv PMOS replaces the PNP of the output pair (M4) and of the input follower (M1), because the kit has no matching PNP. An NMOS follower replaces the NPN input follower (M2), and a replica in the bias block sets its current so that its gate-source voltage equals Q3's base-emitter voltage. This holds the output-pair current to a ratio of iref across process.
- **MOS inputs for bipolar ones.** The inputs draw no base current from the 51 kOhm electrodes, so electrode offset and imbalance make no input-current error.
- **One rail for two.** The diamond floats on two rails, regulated about 0.8 V above and below the input by local loops, between 3.3 V and ground.
- **Microamp bias.** The whole channel runs on about 17.5 uA for a wearable patch. Flicker noise is therefore controlled by device area and by source degeneration of every current that reaches the Z node.

The floating stage is kept because it holds the npn13G2 output transistor near 0.75 V collector-emitter at any input in the operating range, below its 1.4 V minimum BVceo (SG13G2 Process Specification, Rev. 1.2, Section 3.1). The same floating removes the common-mode voltage from every device of the diamond, which is the source of the CMRR. A clamp of two diode-connected npn13G2 stages, each four devices in parallel, holds Q3 below 1.4 V outside the tracking range. The stress bench shows at most 1.35 V through a 2 us supply ramp, a lead off and an input held at either rail.
