Design review of the Turmic channel
===================================

The plan was reviewed before design work, by reading and hand calculation, against the specification and the kit's models. The table lists each finding (DR1 to DR15), with its failing case and severity. It also gives the fix that is now in the circuit and the bench, row or run that covers the finding. A later case about the start-up row is listed as SR1. Rows named here are rows of ``signoff/turmic.toml``, and figures come from ``signoff run signoff/turmic.toml`` on the schematic (see the README for the run). Findings that no bench covers yet are on ``signoff/pending`` with their reason.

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
     - Row ``offset_linearity`` at slow prints ``out_max`` and ``out_min``. The DC sweep of the output from 1.08 to 1.92 V with each source's margin is not built.
     - partly covered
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
     - Rows ``output_pair_current_low`` and ``output_pair_current_high`` (0.25 to 1.0 uA) at the three corners. The sf and fs crossings are on ``signoff/pending`` (crossings).
     - covered at the corners
   * - DR6
     - The locked configuration runs no DRC or LVS on the drawn core.
     - serious
     - A configuration of kind analog for the core once it is drawn.
     - Not built: ``signoff/pending`` (layout).
     - open
   * - DR7
     - Gate-source or drain-source voltage above 3.3 V at a 3.6 V supply.
     - serious
     - The gain input stage is referenced to the common-mode midpoint of Rg and stays within 3.3 V while the common mode is above about 1 V.
     - Rows ``hv_gate_voltage`` and ``hv_drain_voltage`` from the stress bench over every hv MOS device. They are unmet while an input is held at a rail: 3.83 V gate to drain on a vfn sense device with the input at vss, and 3.60 V drain to source on an output-follower NMOS with the input at vdd, both at fast. Both rows are on ``signoff/pending``.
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
     - Rows ``bandwidth_gain2`` and ``bandwidth_gain4`` at the three corners, on the schematic. The extracted core is on ``signoff/pending`` (layout).
     - covered on the schematic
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
     - Rows ``main_function_typ`` and ``main_function``. The Rz extraction of the model is on ``signoff/pending`` (model).
     - covered by the gain rows
   * - DR12
     - The noise budget left out the follower bias sources.
     - minor
     - Degenerated mirrors, larger devices (see the note on noise and offset).
     - Row ``noise``. Device contributions come from a .noise run with a summary per device, not part of CI.
     - unmet at fast, pending
   * - DR13
     - +300 mV on one electrode puts inp and outp outside their ranges.
     - minor
     - The offset is split, +V/2 and -V/2.
     - The linearity bench prints ``in_max``, ``out_max`` and ``out_min``.
     - covered
   * - DR14
     - Mismatch is simulated at the typical corner only.
     - minor
     - A 30-sample CMRR run at slow and at fast.
     - Not run yet: ``signoff/pending`` (crossings).
     - open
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
