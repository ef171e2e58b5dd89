Design review of the Turmic channel
===================================

The plan was reviewed before design work, by reading and hand calculation, against the specification and the kit's models. The first table lists each finding (DR1 to DR15), with its failing case and severity. It also gives the fix that is now in the circuit and the bench, row or run that covers the finding. A later case about the start-up row is listed as SR1, and one about the bandwidth at 70 C as BW1. Rows named here are rows of ``signoff/turmic.toml``, and figures come from ``signoff run signoff/turmic.toml`` with the drawn core extracted (see the README for the run). Findings that no bench covers yet are on ``signoff/pending`` with their reason.

.. list-table::
   :header-rows: 1
   :widths: 6 22 7 25 25 15

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - DR1
     - Plain flipped-follower rails cannot regulate at 3.3 V, vp = 1.5 V; the rail pins near the supply and Q3 reaches 1.45 to 1.65 V.
     - serious
     - A source-follower level shift between each sense drain and its pass gate.
     - Rails bench (DC sweep of both inputs), rows ``rail_tracking_p`` and ``rail_tracking_n`` (at least 0.99 over 1.25 to 1.75 V) at the three corners. The sense margins are printed as ``sense_p_min`` and ``sense_n_min``.
     - covered
   * - DR2
     - Start-up at 3.6 V or a lead off puts 2.2 to 2.6 V across Q3.
     - serious
     - Two diode-connected npn13G2 clamp vfp to vn. The copy cascodes take their gates from rail replicas, so the output keeps moving with the input when a rail saturates (see the note on the right-leg latch).
     - Rows ``q3_vce_sweep`` (rails bench, input 0 V to vdd), ``q3_vce_startup`` (start-up bench) and ``q3_vce_faults`` (stress bench: start-up, gain toggles, lead off, input held at vdd and at vss), all at most 1.4 V at the three corners.
     - covered
   * - DR3
     - A substrate NMOS output follower at slow, 3.0 V, 0 C cannot reach 1.80 V.
     - serious
     - Every NMOS whose source follows the input or the output has its body on its own source (isolated p-well).
     - Row ``offset_linearity`` at slow prints ``out_max`` and ``out_min``. Row ``output_source_margin`` (sweep bench) sweeps both outputs from 1.08 to 1.92 V at gain 2 and holds vds - vdsat of the sources that feed the output followers to at least 50 mV at the three corners. The first cut's sources left saturation by 0.21 V at slow, so they now run in weak inversion from references of their own (0.096 V at slow).
     - covered
   * - DR4
     - A 1 kHz right-leg crossover gives 1.17 ms start-up at slow.
     - serious
     - The integrator uses two 10 MOhm rhigh legs and 15.5 pF, with a class-AB OTA output.
     - Rows ``rld_crossover`` (1.3 to 3.2 kHz), ``rld_phase_margin`` (rld bench) and ``startup`` at the three corners.
     - covered
   * - DR5
     - IQ moves three-fold at fs, 0 C, wcs.
     - serious
     - The replica in the bias block (one npn13G2 at IQ/4 driving a copy of M2) sets the M2 current so that Vgs(M2) = Vbe(Q3).
     - Rows ``output_pair_current_low`` and ``output_pair_current_high`` (0.25 to 1.0 uA) at the three corners, and row ``model_ri`` (the model's ri at most 55 kOhm, from the model bench) at the three corners. The sf and fs crossings are recorded in doc/crossings.md.
     - covered at the corners
   * - DR6
     - The locked configuration runs no DRC or LVS on the drawn core.
     - serious
     - A configuration of kind analog for the core once it is drawn, and for each block and the channel macro drawn after it.
     - ``signoff/core.toml`` runs DRC, LVS and capacitance extraction of the drawn core at the three corners, with the core's own gain-4 bandwidth row and a planted layout fault; ``signoff/rld.toml`` and ``signoff/bias.toml`` do the same for the right-leg drive (its loop crossover) and the bias network (its block currents), each with a planted layout fault, and ``signoff/channel.toml`` for the whole macro, with the lef check of its abstract and the whole-channel gain at typ.
     - covered
   * - DR7
     - Gate-source or drain-source voltage above 3.3 V at a 3.6 V supply.
     - serious
     - The gain input stage is referenced to the common-mode midpoint of Rg and stays within 3.3 V while the common mode is above about 1 V.
     - Rows ``hv_gate_voltage`` and ``hv_drain_voltage`` from the stress bench over every hv MOS device. They are unmet while an input is held at a rail: 3.82 V gate to drain on a vfn sense device with the input at vss, and 3.60 V drain to source on an output-follower NMOS with the input at vdd, both at fast. Both rows are on ``signoff/pending``.
     - open
   * - DR8
     - The offset budget left out the 10 % area spread of each npn13G2.
     - minor
     - Q3 is four separate instances.
     - Row ``offset`` (30 samples, 3 sigma).
     - covered
   * - DR9
     - Bandwidth margin at slow was about 1.1.
     - minor
     - Isolated-well output follower and a larger Cz, with the rail loops faster than the current-feedback loop.
     - Rows ``bandwidth_gain2`` and ``bandwidth_gain4`` at the three corners, on the extracted core.
     - covered
   * - DR10
     - A voltage source at the body overrides the closed right-leg loop.
     - minor
     - Closed-loop benches couple a 100 V peak 50 Hz source through 0.2 pF into the body (``benches/patient.inc``). Only the CMRR bench drives the body directly.
     - The channel bench prints ``body_pp``, ``rld_min`` and ``rld_max``.
     - covered
   * - DR11
     - Short copies give Rz near 5 MOhm and 8 % gain error.
     - minor
     - Floating cascodes on both copy devices.
     - Row ``model_rz`` (model bench, open-loop transimpedance of both amplifiers on the extracted core) at least 100 MOhm at the three corners, and rows ``main_function_typ`` and ``main_function``. Scratch runs with either copy cascode's gate on a wrong node still gave 1.2 to 2.4 GOhm at typ (design note "Model extraction").
     - covered
   * - DR12
     - The noise budget left out the follower bias sources.
     - minor
     - Degenerated mirrors, larger devices (see the note on noise and offset).
     - Row ``noise`` on the extracted core (5.06 uVrms at fast). Device contributions come from a .noise run with a summary per device, not part of CI.
     - covered
   * - DR13
     - +300 mV on one electrode puts inp and outp outside their ranges.
     - minor
     - The offset is split, +V/2 and -V/2.
     - The linearity bench prints ``in_max``, ``out_max`` and ``out_min``.
     - covered
   * - DR14
     - Mismatch is simulated at the typical corner only.
     - minor
     - The locked rows ``cmrr_mismatch`` and ``offset`` run 30 samples at each of the three corners.
     - Rows ``cmrr_mismatch`` and ``offset`` in every sign-off run.
     - covered
   * - DR15
     - Q3 sits at 0.72 V at fast, 70 C, and the sense Vgs is 0.95 V at slow.
     - minor
     - Band of 0.6 to 1.2 V while tracking, and each corner's own Vf.
     - The rails bench prints ``vcea_track_min`` and ``vcea_track_max`` at the three corners.
     - covered
   * - SR1
     - The start-up row passes a channel that latches, since it takes the last sample as final, or one whose body still creeps when the run ends.
     - serious
     - The final values come from a separate operating point at full supply, which must itself be a working point (body 1.25 to 1.75 V, outputs 1.08 to 1.92 V). Every trace must stay within 10 mV of it to the end of a 5 ms run, and a run that never settles reports 5000 us. The latch found on the way was fixed in the circuit.
     - Row ``startup`` at the three corners.
     - covered
   * - BW1
     - Slow passives at 70 C: gain-4 bandwidth 18.93 kHz, since ri grows with temperature.
     - moderate
     - M1's bias source 1.4 times the sense device, IQ 1.2 times.
     - Rows ``bandwidth_gain2_crossings`` and ``bandwidth_gain4_crossings``: 21.25 kHz at worst.
     - covered

Review of the first cut
-----------------------

The first transistor cut was read as netlists and benches, and its sign-off run was repeated on a clean clone. A .noise run with contributions by device was made at the typical corner. Five findings came out of it.

.. list-table::
   :header-rows: 1
   :widths: 6 22 7 25 25 15

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - RV1
     - Noise was 8.12 uVrms at fast against 8 uVrms. The pass and copy devices of the rails reach the input through Rf / G, and the follower chain maps its gate-referred flicker onto the input one for one.
     - serious
     - The gain network's units halved to 25 kOhm, larger follower-chain devices, degeneration of the bias block's M2 replica outputs (design note on noise and offset, attempts 4a to 4f).
     - Row ``noise`` on the extracted core at the three corners: 5.06 uVrms at fast, 4.06 at slow.
     - covered
   * - RV2
     - The CMRR stretch row read the exactly symmetric nominal netlist, and mismatch ran at typ only.
     - serious
     - The lock runs ``cmrr_mismatch``, ``offset`` and ``cmrr_stretch`` with 30 samples at each of the three corners.
     - Those rows: 91.1 dB worst CMRR (slow, sample 27), which misses the 95 dB stretch, and 5.2 mV offset at 3 sigma (fast).
     - covered, stretch missed
   * - RV3
     - 3.83 V gate to drain on the vfn sense device at fast while an input is held at vss, against the 3.3 V gate rating of the hv MOS.
     - serious
     - Three attempts with cascodes on the sense drains and the output followers are recorded in the note on gate oxide and drain stress. None meets the row, because every node that swings from rail to rail stresses a device, the right-leg output among them.
     - Rows ``hv_gate_voltage`` (3.82 V) and ``hv_drain_voltage`` (3.60 V) at fast, both on ``signoff/pending`` with the analysis.
     - open after three attempts
   * - RV4
     - No row held Q3's emitter-base reverse voltage against the 1.0 V minimum BVebo of npn13G2.
     - minor
     - A row from the stress bench over Q3 and both clamp diodes of each amplifier.
     - Row ``q3_eb_reverse``: 0.32 V worst (typ).
     - covered
   * - RV5
     - The README called the CMRR stretch met from the nominal netlist, and the datasheet's CMRR curve was the nominal one.
     - minor
     - The README takes the stretch figure from the mismatch run, and the CMRR curve shows the worst and the median mismatch sample at typ.
     - The README table against the sign-off run that it names.
     - covered

Review of the smaller gain network
----------------------------------

Halving every unit of the gain network (Rf 150 kOhm, Rg 300 kOhm at gain 2), with Cz raised to 21 pF and the larger follower-chain devices, was reviewed before the layout against the specification and the architecture, by hand calculation and schematic runs at the corners and crossings. The output drive at full electrode offset, the transmission gate's on-resistance, the DC gain error, the network's thermal noise, the rails bench and the stress bench showed no fault. Three findings came out of it.

.. list-table::
   :header-rows: 1
   :widths: 6 22 7 25 25 15

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - RV6
     - Q3 collector-emitter voltage at start-up reached 1.399 V at slow with the 10 us supply ramp, and 1.411 V with a 5 us or 2 us ramp. The larger M1 and its bias pair charge Q3's base late, while the lower Rf holds the inverting input near the still-low outputs, so the two-diode clamp sets the peak at 2 x 0.70 V at 0 C.
     - serious
     - Each clamp diode is four npn13G2 in parallel, which lowers the clamp by about 65 mV at 0 C. The stress bench ramps the supply in 2 us.
     - Rows ``q3_vce_startup`` (1.355 V at slow, 10 us ramp) and ``q3_vce_faults`` (1.349 V at slow, 2 us ramp).
     - covered
   * - RV7
     - At the slow_bcs crossing the gain-2 operating point failed, and the bandwidth bench read a dead channel as 2.2 Hz of bandwidth.
     - minor
     - The bandwidth post fails a run whose response at its lowest frequency is more than 5 % off the nominal gain, and the channel benches give the inverting inputs a nodeset.
     - Test ``test_bandwidth_post_fails_on_the_wrong_gain``, and the bandwidth rows at the crossings (doc/crossings.md).
     - covered
   * - RV8
     - The gain-4 bandwidth at slow fell from 34.3 to 28.2 kHz on the schematic, since the inverting-input term 1 + ri (2 / Rg + 1 / Rf) grows from 1.27 to 1.53, which leaves little margin to the 20 kHz limit after extraction.
     - minor
     - None in the circuit. The margin is measured on the extracted core.
     - Row ``bandwidth_gain4`` on the extracted core: 26.95 kHz at slow.
     - covered

Review of the drawn core and the model
--------------------------------------

The drawn core, its sign-off and the Verilog-A model were reviewed as a new user would meet them, on a clean clone. Four findings came out of it. RV13, the floorplan of the core, was taken up with RV15 in the redraw of the core (last section).

.. list-table::
   :header-rows: 1
   :widths: 6 22 7 25 25 15

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - RV9
     - At fast (3.6 V, 70 C) with one input held at vss and the body driven below ground, the vfn sense device saw 3.82 V gate to drain, and the output followers 3.60 V drain to source, against the 3.3 V rating. 33 of 286 MOS devices exceeded 3.3 V at some time: while an input sat at a rail, for about 12 us at start-up, and for 0.4 us at a gain toggle.
     - serious
     - The rule of the architecture (section "Device ratings") applied to every block: each input is held about 0.3 V inside the rails behind 25 kOhm; limits on both sense drains, returning through a diode on each side; a series device with its gate at a rail on the vfp level shift, the balance current, the bias outputs and the M2 replica; drain cascodes on the class-AB followers; the right-leg OTA's xp and xn held inside the rails with both output devices cascoded; and a precharge capacitor on every bias line, so that a fast supply ramp does not leave a line at a rail while its 0.5 uA charges the gate load (design note on gate oxide and drain stress, attempts 4 to 6).
     - Rows ``hv_gate_voltage`` and ``hv_drain_voltage`` at 0 C and 70 C at the three corners (3.15 V at most, fast at 70 C, release run on revision 118b89f), and the stress bench at every crossing (doc/crossings.md).
     - covered; the three 3.6 V, 0 C crossings missed on xmpu of the gain drive until RV14 was mended
   * - RV10
     - At the sf_hot_high crossing the start-up bench took its final values from a separate operating point, which failed, and so found no settling time.
     - serious (verification)
     - The bench takes its final values from the end of its own 6 ms transient, requires them to hold within 5 mV over the last millisecond and to lie in the working window, and measures settling against them.
     - Row ``startup`` at the three corners and the start-up bench at every crossing.
     - covered
   * - RV11
     - The current-feedback loop held 46.5 degrees at fast and 44.95 degrees at the slow_bcs crossing, and the ratings change moved every loop again.
     - moderate
     - Cz raised from 21 to 24 pF and the rail-loop capacitors lowered by a quarter (6 and 13 pF), so that the rail loops run further ahead of the current-feedback loop. The bootstrap capacitors stay on the pin side of the input resistor.
     - The project's row ``cfoa_margin`` (at least 50 degrees) beside the specification's 45, at the three corners (53.3 degrees at fast), and the stability bench at every crossing (51.6 degrees at slow_bcs).
     - covered
   * - RV12
     - The 30 s record used balanced electrodes and the nominal common-mode gain, so its 50 Hz residue said nothing.
     - minor
     - One lead carries an extra 51 kOhm parallel 47 nF, as the datasheet states, and the model runs with the common-mode gain of the worst sample of a CMRR mismatch run as well as the nominal one.
     - ``make record``, both cases listed in doc/record.md.
     - covered

Review of the device-ratings change
-----------------------------------

The change for RV9 was given to a reviewer who had not worked on it, with the specification, the architecture and the netlist change, before the core was drawn again. The reviewer ran eight schematic simulations of its own at fast and slow (the stress and start-up benches, loop-gain decks built from the stability bench, a DC sweep and a 2 ms supply ramp) and hand calculations. The clamp references leave the whole input range untouched at every corner (the clamp current stays below 0.13 pA from 1.0 to 2.1 V at slow), the two input resistors add 0.7 uVrms of noise at 70 C, the resistor mismatch converts about 3e-8 of the 50 Hz common mode, the gain drive follows a 1 us edge within 1 us, the precharge capacitors pass 0.3 nA per volt of 100 Hz ripple into a 0.5 uA line, and start-up at slow settles in 402 us. Three findings came out of it. A further fault was found on the first extraction of the change.

.. list-table::
   :header-rows: 1
   :widths: 6 22 7 25 25 15

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - RC1
     - With 100 kOhm in front of the diamond, the rail loops fell from 54.9 to 45.4 degrees and the current-feedback loop from 61.6 to 57.2 degrees at fast (gain 4, schematic), because the diamond's bootstrapped gate capacitance then sees a source impedance inside both loops.
     - major
     - 25 kOhm, with the bootstrap capacitors on the pin side, together with the capacitor changes of RV11.
     - Rows ``cfoa_stability``, ``cfoa_margin`` and ``rail_stability``.
     - covered
   * - RC2
     - The gain drive's clamp of four PMOS diodes conducted in normal operation: 14 nA into cm at 1.5 V and about 30 nA at 1.25 V, at fast.
     - minor
     - The clamp was removed. Its resistor and diode nodes carry no current at rest, and the gain-2 operating point of the bandwidth bench at fast was lost with them in place (note on operating-point convergence). Without the clamp the stress bench at fast keeps every gain-network device at or below 3.09 V, because the input clamps and the bias precharge bring cm up during the supply ramp.
     - Rows ``hv_gate_voltage`` and ``hv_drain_voltage``, and the bandwidth rows at fast.
     - covered
   * - RC3
     - The drain cascode of the NMOS output follower, with its body on vss, left 50 mV of vds - vdsat to that follower at 1.92 V at slow.
     - minor
     - The cascode sits in an isolated well with its body on its source.
     - None of its own: row ``output_source_margin`` reads the followers' current sources only. The reviewer's DC sweep at slow found the margin, and no run since has repeated it.
     - fixed, no row
   * - RC4
     - On the first extraction, the nodes hi and lo, which return the limit currents, floated with no current and ran next to the gain drive's wiring (115 fF to the clamped gain node). A gain toggle kicked them past the rails (4.24 V and -0.69 V), so the limit devices saw 3.46 V, and the stability bench lost its operating point.
     - serious
     - The two diodes carry a standing 1 uA through 2.4 MOhm of rhigh between hi and lo, and each node holds 1.5 pF. Resistors from each node to its own rail were tried first, but they carried no current at rest and, with the four-unit input resistor, stalled the operating points of the bandwidth, right-leg and channel benches at fast. Weak MOS pulls to the rails came next, but at the cold crossings they left the nodes nearly floating again and the loop benches lost their operating points (note on operating-point convergence).
     - Rows ``hv_drain_voltage`` and ``cfoa_stability`` on the extracted core.
     - covered

Review of the ratings change
----------------------------

The revision with the ratings change was read again as netlists, benches and documents, with its CI repeated on a clean clone, and DC operating points of the extracted channel were taken at 3.6 V in both gain states and checked device by device with the project's stress measurement. One finding came out of it.

.. list-table::
   :header-rows: 1
   :widths: 6 22 7 25 25 15

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - RV14
     - Gain pin high, 3.6 V, 0 C, DC operating point of the extracted channel: up_mid, the drain of the p-gate driver's weak pull xmpu, rests at 0.03 V while xmpu's source and gate sit at vdd, so xmpu has 3.57 V drain to source and gate to drain (tt; 3.31 V at ff). Nothing conducts into the node while xmpu is off, so leakage sets it, and at 0 C it goes to vss. The locked corners missed it because their only 3.6 V corner is hot, and the 25 ms stress transient cannot show a node that settles over seconds.
     - serious
     - Each mid node of the p-gate driver is held at cm while its own pull is off: an NMOS from cm to up_mid gated by gain_high (on at gain 4), and a PMOS from cm to down_mid gated by gain_low (on at gain 2), in a well of its own on cm. In both gain states every node of the drive then sits at a rail or at cm through a conducting device (design note on gate oxide and drain stress, attempt 7).
     - Rows ``hv_gate_voltage`` and ``hv_drain_voltage`` at 0 C and 70 C at each corner, and the new rows ``hv_gate_voltage_dc`` and ``hv_drain_voltage_dc`` (the DC stress bench, every device at the operating point of each gain state, at 0 C and 70 C; a failed operating point fails the run). Release run on revision 118b89f: at most 3.15 V over the transient (fast, 70 C; 3.12 V at 0 C) and 2.92 V at the DC points. The stress and DC stress benches at every crossing (doc/crossings.md). Tests of the DC post in tests/test_stress.py.
     - covered

Review of the drawn core's floorplan and symmetry
-------------------------------------------------

The drawn core was measured again on a clean clone of the ratings revision: its area from the core's sign-off, the floating nets of its extracted netlist, and the total extracted capacitance of each net of amplifier A against its twin in B, with the common-mode rejection of the nominal extracted core beside that of the schematic. RV13 was found before; RV15 is new. Both were mended by one redraw of the core (the layout note).

.. list-table::
   :header-rows: 1
   :widths: 6 22 7 25 25 15

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - RV13
     - The core was 1835 by 823 um, 1.51 mm2 (core.area_um2), against about 0.15 mm2 of devices and MIM: the device rows filled the top, the MIMs the bottom, and a band of about 350 um between them held only long vertical wires. The extraction held 90 floating nets, each an Rfloat to ground, taken for wire pieces in that band.
     - moderate (layout)
     - Eight rows, each of A's part, the axis and B's mirror image; A's 29 resistors lying down in a stack of 14 lines in place of a 440 um row of upright ones; the MIMs in the two bottom rows; Metal4 columns near each net's pins in place of Metal2 columns beside the rows, so that no track runs across the core to reach a side. The core is now 939 by 391 um, 0.367 mm2. The 90 floating nets are not wires: each lies in the body of one of the core's 90 poly resistors, which the extraction writes as a net of its own (layout note, section on floating nets); the new drawing has the same 90 and no other.
     - Row ``core_area`` of the core's own configuration (at most 400000 um2; 367420 um2, ``signoff run signoff/core.toml --release`` on revision 39dea98), DRC and LVS clean. ``make rules`` fails on any floating net of the extracted netlist that lies in no resistor body (all 90 lie in bodies; tests in tests/test_rules.py).
     - covered for the area and for floating wires; the requirement of no Rfloat at all is open in signoff/pending as a tool item, since every poly resistor body gives one
   * - RV15
     - Typ, no mismatch, CMRR at 50 Hz, gain 4: 195.4 dB on the schematic and 100.4 dB on the extracted core, so the drawing alone set the nominal figure. Twin nets of A and B differed in total extracted capacitance by up to 118 fF (lo), 83 fF (b1), 74 fF (ccp), and outp and outn by 34 fF. The placement mirrored A onto B, but tracks shared slots across the halves and side columns went to one side. The input followers' A B B A order of two units mapped A onto A under the mirror.
     - serious (layout)
     - B is drawn as the mirror image of A, device for device and wire for wire: the router gives a net and its twin the same slot and mirrored columns, and cuts a track that crosses the axis at its column, nesting the crossing pieces above the rest so that each sees the mirror image of its twin's neighbours. The gain network sits on the axis in an order whose mirror exchanges A and B, with fa, fb, ga and gb centred on the axis and the gain-4 branch centred as a whole; the input followers M1 have four units each in the order A B B A B A A B, and M2 and M2s two units each in cross-coupled quads across the axis.
     - The project's row ``cmrr_nominal_drawn`` (nominal extracted core at typ, at least 120 dB): 139.0 dB, where it was 100.5 dB (``signoff run signoff/turmic.toml --release`` on revision bdae008). The twin-net table of the layout note, made by layout/twins.py: the largest difference is now 2.2 fF (vfn). The locked CMRR rows over the mismatch run at the three corners: 90.03 dB at worst (slow, sample 25), which random mismatch sets.
     - covered
