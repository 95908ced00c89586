HOUMZ design review
===================

Each line is a fault found in the plan (DR1 to DR10), in the second review of the plan (S1 to
S3), in the review of the first landing (R1 to R9), or in the crossed-corner runs (X1), with its
failing case, its severity, the fix or the reason for none, and the test or run that covers it.
Severity: *high* means a row or a device rating fails on a correct bench, *medium* means a
figure is measured or judged wrongly, *low* means cost or readability. Figures name their run
and say whether they come from the schematic or the extracted layout. The run of record is the
sign-off run named in the README's results table.

.. list-table::
   :header-rows: 1
   :widths: 6 26 6 30 18 14

   * - Id
     - Failing case
     - Severity
     - Fix or reason
     - Test or run
     - Stands
   * - DR1
     - Auxiliary pairs span the whole upper-base voltage: 1.8 and 2.7 V at rest at tt.
     - high
     - Each auxiliary path is stacked to the height of the base it drives (one cascode for the
       middle base, two for the top base), cascode bases at the upper bases' common modes.
     - vce bench, row vce_peak (every OUT HBT probed by name, benches/gen_vce.py); planted fault
       aux_swap.
     - @DR1@
   * - DR2
     - A pattern's first symbol stored as offset by the offset loop (about 1.2 V of level shift).
     - high
     - Every pattern holds zero differential through the operating point and 8 symbols of
       lead-in; the pam4 post script refuses a run whose output exceeds 20 mV at t = 0.
     - pam4 post (houmz_meas --t0-check), row main_tt.
     - Met in every pam4 run.
   * - DR3
     - The stack's vertical budget does not close over corners (bottom emitters 0.52 to 1.2 V,
       tails starved at ss_cold).
     - high
     - Upper-base DC from a ladder across the stack; bottom-emitter common mode held at 0.70 V
       by the CM loop; a fifth locked corner with crossed rails.
     - Rows swing_p1db, vce_peak, rlm, main_all at five corners; cm_pm.
     - @DR3@
   * - DR4
     - Devices outside OUT over their safe area (BUF follower 1.6 to 1.8 V, DCOC pair, VGA's
       sg13_hv gate).
     - high
     - BUF collector rppd drop; DCOC pre-filter and VCCO-fed follower; sg13_hv within 3.3 V.
     - Project rows vce_other and hv_vds (vce bench, both controls, every corner).
     - @DR4@
   * - DR5
     - Gain at ss_hot about 17.8 dB.
     - high
     - Gain moved into OUT (+12.5 dB) with the VGA at +10.5 dB.
     - Row gain_1g at every corner.
     - @DR5@
   * - DR6
     - Bandwidth at ss_hot about 15 to 16 GHz.
     - high
     - VGA and OUT sized for 30 GHz or more at ss_hot with their coils.
     - Row bw_3db at every corner.
     - @DR6@
   * - DR7
     - Bench references undefined (gain against EMF, swing peak to peak).
     - medium
     - S21dd over half the source EMF; swing V3 - V0 at the symbol centres; P1dB as twice the
       differential fundamental.
     - tests/test_houmz_meas.py (known answers, both orders, bad files).
     - Tests pass in CI.
   * - DR8
     - VCC up with VCCO down: OUT's tails draw through BUF (about 75 mW a device).
     - high
     - OUT's reference is fed only while VCCO is up.
     - Rail-ramp make target.
     - Not built yet (pending rail_ramp).
   * - DR9
     - Offset loop with the wrong sign reads 90 degrees; injection at the pads spoils S11.
     - high
     - Injection behind the terminations; phase margin from the signed return ratio, a positive
       DC return prints 0.
     - Rows s11 (from 100 kHz) and loop_pm; stretch row offset.
     - @DR9@
   * - DR10
     - CI cost at the edge of 30 minutes.
     - low
     - One .ac a deck, at most three PRBS7 runs a swing, only the needed nodes saved, main_mc at
       5 samples.
     - Each bench's time in CI's log; CI time in the README.
     - @DR10@
   * - S1
     - Swing rows pass on a driver that cannot reach 2.4 Vppd.
     - high
     - pam4 prints rlm or eye_ratio only within 2 % of 2.0 or 2.4 Vppd; vce writes its probes
       only for a settled swing of 2.4 to 2.448 Vppd.
     - pam4 post, vce deck, tests of the measurement module.
     - Fixed.
   * - S2
     - VCCO up with VCC down.
     - high
     - Block benches ran one rail off for BIAS and DCOC; clamps for ecm and DCOC's gates are not
       built yet.
     - Rail-ramp make target.
     - Not built yet (pending rail_ramp, vcc_down_clamps).
   * - S3
     - VGA saturates at ff_hot at reduced gain.
     - high
     - @S3FIX@
     - pam4_lo bench, rows main_lo and rlm_lo; vce_other at both controls.
     - @S3@
   * - R1
     - VCE rows judged at maximum control only: at ff_hot with vgc = 0, OUT's XQ1B 1.519 V and
       IN's sink 1.698 V; at ss_cold the VGA pair 1.827 V.
     - high
     - The vce bench runs the lowest and the highest control and judges the worse (benches/gen_vce.py).
       @R1FIX@
     - vce bench, rows vce_peak, vce_other, hv_vds at every corner.
     - @R1@
   * - R2
     - The stack splits the swing 0.57/0.44/0.35; bottom devices at 0.42 V on low symbols at
       ss_hot with VCCO 4.75 V.
     - high
     - @R2FIX@
     - vce bench at VCCO 4.75 V, project row vce_min_out; out_dc block bench at every corner.
     - @R2@
   * - R3
     - RLM levels include the pattern's inter-symbol interference.
     - medium
     - The row keeps the stricter figure (each level the mean of its symbols' samples); the pam4
       bench prints beside it rlm_fit, from four level constants fitted with linear terms in two
       preceding symbols and one following.
     - tests/test_houmz_meas.py (test_rlm_fit_removes_pattern_isi, both worst cases of each
       side, and the refusals).
     - @R3@
   * - R4
     - The vce row accepted a swing up to 2 % low.
     - medium
     - The amplitude is corrected until the settled swing lies in 2.4 to 2.448 Vppd (three runs
       at most a control); otherwise no probe is written and the row is not measured.
     - vce bench log ("settled swing" lines).
     - Fixed.
   * - R5
     - The review table was not where the specification puts it.
     - low
     - This file, with docs/ moved to doc/.
     - None needed.
     - Fixed.
   * - R6
     - Cells began with multi-line summaries and cited review numbers.
     - low
     - Every source file starts with a title line; comments are labels and size reasons.
     - Read file by file.
     - @R6@
   * - R7
     - The gain control is dead from 0 to 2.1 V and rises 20 dB/V at the top, with 3 dB of
       peaking at low control.
     - high
     - @R7FIX@
     - @R7RUN@
     - @R7@
   * - R8
     - The output overshoots by a quarter of its outer level (tt, main job).
     - medium
     - @R8FIX@
     - pam4 bench prints overshoot_pct; @R8RUN@
     - @R8@
   * - R9
     - The main job ran six transients.
     - low
     - ``make`` runs the pam4 bench with ``--samples 0``.
     - The main job's log.
     - Fixed.
   * - X1
     - Crossed corners outside the locked ones.
     - medium
     - @X1FIX@
     - ``make crossed`` (doc/crossed_corners.md).
     - @X1@
