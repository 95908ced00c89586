HOUMZ design review
===================

Each line is a fault found in the plan (DR1 to DR10), in the second review of the plan (S1 to
S3), in the review of the first landing (R1 to R9), in the work since (P1, P2), in the design review of the finished driver (D1 to D4, F1 to F6), in the review of the output stage's new levels (N1 to N5), in the crossed-corner runs and the rail ramp on the present bias (X1 to X5), in the planted faults (T1), or in the documents' conditions (C1), with its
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
     - vce_peak met at five corners (1.443 V at ff_hot the highest, sign-off run of 29d3f0c, OUT extracted). The planted fault aux_swap is not caught and stays as a listed miss: its copy reads 2.59 V at ff_cold but stops at tt and compresses below 2.4 Vppd at the slow corners, because the swap moves both upper bases 0.36 V; a level-keeping swap of the paths' degeneration leaves vce_peak at 1.448 V (ss_hot) and 1.478 V (ff_hot), under its limit (doc/notes/aux-swap-fault.md, pending).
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
     - swing_p1db 2.85 Vppd, rlm 0.9217 (ff_hot), main_all 0.864 (ff_hot), cm_pm 89.7 degrees at worst, all met, and the smallest VCE at VCCO 4.75 V meets its 0.52 V row (0.537 V at ss_hot; sign-off run of 29d3f0c).
   * - DR4
     - Devices outside OUT over their safe area (BUF follower 1.6 to 1.8 V, DCOC pair, VGA's
       sg13_hv gate).
     - high
     - BUF collector rppd drop; DCOC pre-filter and VCCO-fed follower; sg13_hv within 3.3 V.
     - Project rows vce_other and hv_vds (vce bench, both controls, every corner).
     - vce_other 1.536 V (ss_cold) and hv_vds 2.39 V (ff_hot) at worst, both controls, met (sign-off run of 29d3f0c).
   * - DR5
     - Gain at ss_hot about 17.8 dB.
     - high
     - Gain moved into OUT (+12.5 dB) with the VGA at +10.5 dB.
     - Row gain_1g at every corner.
     - gain_1g 19.97 dB at ss_hot, met (sign-off run of 29d3f0c).
   * - DR6
     - Bandwidth at ss_hot about 15 to 16 GHz.
     - high
     - VGA and OUT sized for 30 GHz or more at ss_hot with their coils.
     - Row bw_3db at every corner.
     - bw_3db 19.3 GHz at ss_hot with OUT extracted, met (sign-off run of 29d3f0c).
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
     - OUT's reference is fed only while VCCO is up (BIAS's switch on ib_out).
     - make rail-ramp (doc/rail_ramp.md).
     - Rail ramp at tt, ff_hot and ss_cold on 88f74fd: the peak VCC current stays near its final
       value in every case with VCCO down. Devices over the card's value while the rails ramp
       are listed in pending (rail_ramp_ratings).
   * - DR9
     - Offset loop with the wrong sign reads 90 degrees; injection at the pads spoils S11.
     - high
     - Injection behind the terminations; phase margin from the signed return ratio, a positive
       DC return prints 0.
     - Rows s11 (from 100 kHz) and loop_pm; stretch row offset.
     - s11 -16.4 dB, loop_pm 84.7 degrees (ss_cold), offset 7.6 mV over 30 samples (stretch, met; sign-off run of 29d3f0c).
   * - DR10
     - CI cost at the edge of 30 minutes.
     - low
     - One .ac a deck, at most three PRBS7 runs a swing, only the needed nodes saved, main_mc at
       5 samples.
     - Each bench's time in CI's log; CI time in the README.
     - The whole of .ci/run took 1097 s on 8 cores (29d3f0c), the two configurations included; p1db and pam4 at ff_hot are the longest runs, 461 and 325 s.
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
     - DCOC's gates are clamped a diode above VCC, and OUT holds ecm near 1.1 V with a clamp
       that its bias turns off (XRCL, XMCD, XMCL), with pull-downs on the middle collectors.
     - make rail-ramp (doc/rail_ramp.md).
     - With VCC at 0 V and VCCO up, OUT's stack stays under 1.6 V (1.44 V the highest, tt);
       the tail helper XQH, now on a divider (RHT), holds 1.86 to 1.97 V and is listed in
       pending (rail_ramp_ratings). The record recommends VCC before VCCO, where only the VGA
       pair passes the card (1.654 V).
   * - S3
     - VGA saturates at ff_hot at reduced gain.
     - high
     - IN's level shift now tracks VCC and temperature (a 150 ohm rppd fed by a sink mirrored from a three-diode-plus-NMOS stack: 0.056 V at ss_cold, 0.19 V at tt, 0.47 V at ff_hot), 15 ohm in each VGA pair collector and 28 ohm in each tail collector; the lowest gain's degeneration is 140 ohm (doc/notes/vga-vce-window-corners.md, doc/notes/rlm-lo-ss-hot.md).
     - pam4_lo bench, rows main_lo and rlm_lo; vce_other at both controls.
     - main_lo met at five corners (0.790 at ss_hot); rlm_lo met at five corners (0.935 at ff_hot the lowest; sign-off run of 29d3f0c). rlm_lo at ss_cold is measured once the sampling phase is kept (P1).
   * - R1
     - VCE rows judged at maximum control only: at ff_hot with vgc = 0, OUT's XQ1B 1.519 V and
       IN's sink 1.698 V; at ss_cold the VGA pair 1.827 V.
     - high
     - The vce bench runs the lowest and the highest control and judges the worse (benches/gen_vce.py).
       IN's sinks are sg13_hv NMOS behind 260 ohm (the followers' emitters span 2.0 to 2.9 V over the corners, too wide for an HBT); the VGA pair and tails have collector drops and IN's tracking shift centres the pair's VCE window; BUF's collector drop is 86 ohm with 12 ohm in its sinks' collectors.
     - vce bench, rows vce_peak, vce_other, hv_vds at every corner.
     - Met at five corners at both controls (figures under DR1 and DR4).
   * - R2
     - The stack splits the swing 0.57/0.44/0.35; bottom devices at 0.42 V on low symbols at
       ss_hot with VCCO 4.75 V.
     - high
     - The auxiliary gains are set under the ideal shares (b2 0.12 and b3 0.49 of the output), because Q2's and Q3's VBE grow about 0.1 V from 6 to 54 mA; C_D (0.46 and 0.1 pF) within 5 degrees of the outputs at 14 GHz at all five corners; an rsil in the reference holds the tails within 1.2 % over temperature; t3 follows 0.9 of VCCO (21 ohm from VCCO, 204 ohm to ground); the top cascodes' bases sit 0.1 V under b3m (doc/notes/out-stack-split.md). A project row holds every OUT HBT's VCE at 0.52 V or more at VCCO 4.75 V: the 0.48 V knee of gm at the 54 mA peak, 95 C, wcs, plus 40 mV (doc/notes/out-quasi-saturation.md).
     - vce bench at VCCO 4.75 V, project row vce_min_out; out_dc block bench at every corner.
     - Fixed for the split (out_dc block bench, doc/notes/out-stack-split.md). vce_min_out was 0.407 V at ss_hot: the auxiliary tails sat under emitters that followed the whole input, and the three stack devices had 1.57 V between them at ss_hot against 3 x 0.52 V. The auxiliary inputs now sit on the bottom pair's own emitters (no auxiliary tails), a 3.3 mA PMOS lift from VCCO raises each output, ea sits 50 mV above ecm, and an rsil in b3's common drop keeps Q2's and Q3's shares over temperature: 0.537 V at ss_hot the lowest and 0.540 V at ss_cold (sign-off run of 29d3f0c, VCCO 4.75 V, OUT extracted; doc/notes/out-vce-min-attempts.md, three attempts).
   * - R3
     - RLM levels include the pattern's inter-symbol interference.
     - medium
     - The row keeps the stricter figure (each level the mean of its symbols' samples); the pam4
       bench prints beside it rlm_fit, from four level constants fitted with linear terms in two
       preceding symbols and one following.
     - tests/test_houmz_meas.py (test_rlm_fit_removes_pattern_isi, both worst cases of each
       side, and the refusals).
     - Fixed; rlm and rlm_fit agree within 0.003 at every corner (0.923 at ff_hot in the run of 5d4b1fb), so the worst RLM there is compression, not the pattern.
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
     - Applied to every cell, script and test; the block benches keep their own comment headers.
   * - R7
     - The gain control is dead from 0 to 2.1 V and rises 20 dB/V at the top, with 3 dB of
       peaking at low control.
     - high
     - Each triode gate is a rhigh divider between VCC and vgc, and the degeneration is two staggered sg13_hv NMOS (MA 50 um on 0.36 of the control, MB 40 um on 0.62), so vgc = 0 puts the gates near their threshold and the gain rises nearly linearly in dB; the switched peaking capacitor (0.15 pF) sits on MB's gate (doc/notes/gain-control-law.md).
     - benches/blocks/fe_law.sp: gain and peaking at nine control points; rows gain_1g and main_lo.
     - Monotonic at tt, ss_hot and ff_cold (fe_law, OUT schematic): 11.5 to 22.3 dB at tt, 11.0 to 20.4 dB at ss_hot, 11.9 to 23.4 dB at ff_cold; peaking 1.5 dB at most, at vgc = 0 at ff_cold.
   * - R8
     - The output overshoots by a quarter of its outer level (tt, main job).
     - medium
     - Cause: the shunt-peaking coils (200 pH each) and the VGA's emitter capacitance peaked most at the fast corners (54 % small-signal overshoot at ff_cold). L1 is 50 pH and L2 100 pH, the VGA peaks by its switched emitter capacitor, whose zero moves down at the slow corners where a coil's moves up, and the lowest gain's degeneration is 140 ohm (doc/notes/overshoot-corners.md). Project rows overshoot and overshoot_lo hold it at 15 % or less; the vce rows are judged on the bench's 0-3-0 steps with the overshoot present.
     - pam4 bench prints overshoot_pct; rows overshoot and overshoot_lo; benches/blocks/drv_step.sp at both controls.
     - overshoot met at five corners (7.4 % at ss_hot the highest, sign-off run of 29d3f0c; 11.6 % at ff_cold before the VGA's low-control pole). overshoot_lo was 24.1 % at ff_cold: the VGA alone rose 3.1 dB at 40 GHz at vgc = 0 there. A 31 fF capacitor from each VGA output to an sg13_hv switch that closes only at low control damps it: 9.8 % at ff_cold, 6.6 % ss_hot, 4.1 % ff_hot, 2.9 % tt (pam4_lo, signoff sim, front end schematic, OUT extracted; doc/notes/overshoot-lo-attempts.md).
   * - R9
     - The main job ran six transients.
     - low
     - ``make`` runs the pam4 bench with ``--samples 0``.
     - The main job's log.
     - Fixed.
   * - P1
     - pam4_lo at ss_cold printed no rlm: the three 2.0 Vppd runs gave 1.963, 2.047 and 1.955
       Vppd, because each swing measurement searched the sampling delay afresh and the eye there
       has two near-equal best phases 10 ps apart.
     - medium
     - The first run of each swing picks the delay and writes it to the run folder; the later
       corrections and the post script sample at it (houmz_meas --phase,
       doc/notes/pam4-sampling-phase.md).
     - tests/test_houmz_meas.py (test_phase_kept_between_runs); pam4_lo at ss_cold and ss_hot,
       pam4 at ff_hot (signoff sim, front end schematic, OUT extracted).
     - Fixed: rlm_lo 0.952 at ss_cold and 0.943 at ss_hot; rlm 0.9235 at ff_hot as before.
   * - P2
     - After OUT's bottom emitters moved 50 mV above ecm, the common-mode loop ran out of range
       at ss_cold: DC return ratio 0.44, no loop_pm or cm_pm printed (sign-off run of fb8e517).
     - high
     - The VGA's loads go from 76 to 72 ohm, which lifts its output common mode about 30 mV at
       ss_cold, for 0.45 dB of gain (doc/notes/cm-loop-ss-cold.md).
     - loop bench at five corners; ac at ss_hot; pam4 at ff_hot; vce at ss_cold.
     - Fixed: cm_pm 95.0 deg and loop_pm 84.7 deg at ss_cold, gain_1g 19.97 dB at ss_hot, rlm
       0.9217 at ff_hot (signoff sim, front end schematic, OUT extracted).
   * - D1
     - rlm at ff_hot was read at 1.985 Vppd: the pam4 deck stopped within 1 % of 2.0 Vppd and
       the post accepted 2 %, and a compressing driver's corrections land short. Rerun of the
       record's ff_hot deck at 1.9995 Vppd gave rlm 0.91996 (design review of the finished
       driver; its waveforms were re-measured here with the same phase, 0.91996 confirmed).
     - high
     - The 2.0 Vppd swing makes at least two runs and stops within 0.2 %, and the post carries
       rlm and rlm_fit along the line through the last two runs to exactly 2.0 Vppd (houmz_meas
       --previous, with a known-answer test). IN's level-shift bypass went from 2 to 20 pF a
       side, which moves the step of op's load out of the PAM4 spectrum; the inner levels no
       longer follow the pattern's recent symbols (doc/notes/rlm-ff-hot.md, three attempts).
     - pam4 at ff_hot; tests/test_houmz_meas.py (test_figures_carried_to_the_target).
     - Closed: rlm 0.9303 at ff_hot at exactly 2.0 Vppd on 70ff1f5 (pam4, signoff sim, front end schematic, OUT extracted), from 0.91995 in the sign-off run of 2be6025; 0.9277 at ff_hot, the lowest corner, in the sign-off run of 3af377a with the later front-end and OUT changes.
   * - D2
     - The vce bench probed only VDS and VGD of the sg13_hv devices, although the plan has it
       report the card's safe-area values and the gate against the VCC rail. DCOC's XMN1 gate
       sits about 0.1 V under VCC at ff_hot with VCCO 5.25 V (design review, from hv_hi.txt of
       the run of record).
     - medium
     - benches/gen_vce.py writes each sg13_hv device's gate-to-body, source- and drain-to-body
       voltages and its gate against VCC; the post reports hv_vgb_max_v, hv_vjb_max_v and
       hv_gate_over_vcc_v beside the rating, with no row on them.
     - vce bench at ff_hot, VCCO 5.25 V (signoff sim, front end schematic, OUT extracted).
     - Reported: VGB 3.47 V (XVGA.XMB, gate at VCC, body at ground), junctions to body 3.66 V
       (XVGA.XMP at vgc = VCC), gate against VCC +0.7 mV at most (XVGA.XMB's gate rides VCC at
       vgc = VCC) and -0.11 V for DCOC's XMN1. The card's 3.0 V and 1.6 V values are exceeded
       by every device whose gate or drain sits at VCC with its body at ground; the rating of
       VDS and VGD under 3.3 V holds (2.39 V).
   * - D3
     - The review table quoted figures of earlier runs beside a run of record that gave others
       (vce_other, loop_pm, offset, vce_min_out).
     - low
     - Those cells now quote the sign-off run of 29d3f0c.
     - Read against spec/values.csv of that run.
     - Fixed.
   * - D4
     - The 3 Vppd overdrive run of the plan's make targets is not built and was not listed.
     - medium
     - Built as `make overdrive` (benches/gen_overdrive.py, python/overdrive_report.py): the
       whole driver at maximum control and VCCO 5.25 V with the input EMF that gives 3.0 Vppd at
       the 100 MHz gain, every device's stress against the card's values and the 3.3 V rating.
     - make overdrive at all five corners (front end schematic, OUT extracted, the commit named
       in doc/overdrive.md); tests/test_overdrive_report.py.
     - Closed on the bias before F1, F2 and F6: the outputs reach 2.65 to 2.85 Vppd settled and
       no device passes its rating. The largest HBT VCE is 1.529 V (BUF's XQ1, ff_hot) and the
       largest in OUT 1.426 V (XQ2B). make overdrive was not rerun on the new bias.
   * - X1
     - Crossed corners outside the locked ones.
     - medium
     - A grid of 20 cases runs outside CI (benches/crossed.toml): ss and ff each with its own
       passives, VCC and VCCO each at both ends of its range, at 0 and 95 C, and the passives
       crossed against the transistors at 0 and 95 C with VCC 3.465 V and VCCO 4.75 V. Every case
       runs each block's shortest bench and the whole driver's vce (at the case's own VCCO), ac
       and loop benches.
     - ``make crossed`` (doc/crossed_corners.md); tests/test_crossed_report.py.
     - The whole grid ran on 22c1e0e (make crossed, front end schematic, OUT extracted,
       doc/crossed_corners.md). Every case meets gain_1g, bw_3db, loop_pm, cm_pm, vce_peak,
       vce_peak_vcc, vce_other and hv_vds, and every block bench's check but out_dc's smallest
       VCE. Misses, each in signoff/pending: OUT's smallest VCE 0.5106 V (vce) and 0.5035 V
       (out_dc) with ff transistors against wcs passives; out_dc 0.5176 V at ss, 0 C, a dip on
       the ideal step's edge, where the driver's vce meets the row. That run's vce deck predates
       its regeneration for CM's new MOFF source: it reads MOFF's VDS from ground, which is more
       than its true value and under the largest hv_vds figure either way.
   * - X2
     - make crossed on 9b0b3cb, g_ff_3135_5250_95 (ff, 95 C, VCC 3.135 V, VCCO 5.25 V): the offset
       loop's return at 1 Hz is 0.28 to 0.80 and loop_pm prints 0. The offset bench there reads
       205 mV (30 samples). DCOC's first-stage gates follow the outputs from VCCO while its drains
       hang from VCC, so VDS is 0.04 V.
     - high
     - The gates take a 0.736 tap of the followers' sinks (3 um wide rppd). A 320/1 um pair, 12.5
       kohm loads and eight followers a side keep the return (34.0 at tt, against 30.0) and DCOC's
       own offset (doc/notes/dcoc-first-stage-triode.md).
     - ``make crossed``; loop and offset benches at g_ff_3135_5250_95; dcoc_loop, dcoc_offset,
       dcoc_rails and dcoc_port.
     - VDS 0.43 V or more over the grid. loop_pm 87.4 deg at that case and met at all 20 (make
       crossed on 22c1e0e); offset there 11.82 mV. The offset at ff_hot and ss_hot with vgc = 0
       is 15.34 mV at most (2 of 60 samples over 15 mV, as before the fix; signoff sim on 95efe3f).
       In the CI run of e16c7c4: loop_pm 83.48 deg at worst (ss_cold), offset 9.09 mV at tt
       (schematic front end, OUT extracted).
   * - X3
     - make crossed on 9b0b3cb: bias_out finds no operating point at ss, 0 C with VCC 3.465 V
       (three cases), so its checks there fail as not measured.
     - medium
     - The bench's four BIAS copies converge alone but not in one matrix. ``.option rshunt=1e13``
       (0.35 pA at 3.465 V) in benches/blocks/bias_out.sp (doc/notes/bias-bench-convergence.md).
     - ``make crossed``, bias_out at every case.
     - bias_out converges and meets its checks at all 20 cases (make crossed on 22c1e0e).
   * - X4
     - make rail-ramp on 95efe3f: in the recommended order (VCC first) BUF's sinks reach 1.893 V
       VCE at ff_hot with VCCO at 0 V, because CM held cm at 0 V and the VGA's outputs rose to VCC
       less the pair's drop.
     - high
     - With VCCO down CM holds cm at 0.3 VCC, inside its settled range, not at 0 V
       (doc/notes/cm-hold-vcco-down.md).
     - ``make rail-ramp``; fe_cm at tt with VCCO at 0 V (cm 1.03 V) and with VCCO up (90.2 deg).
     - BUF's sinks reach 1.552 V at most in the VCC-first order (make rail-ramp on 22c1e0e). The
       order's worst is now OUT's QR, 1.767 V at ss_cold while VCCO comes up, with no fix built
       (doc/notes/out-reference-vcco-ramp.md), then the VGA pair at 1.654 V. Both stay in
       signoff/pending (rail_ramp_ratings).
   * - X5
     - .ci/run on 56c63bc: the vce deck's first operating point finds no solution at tt with
       VCCO 5.25 V, so no vce row has a value there and spec ends in error.
     - medium
     - ngspice's search, not the circuit: with a nodeset on cm, or a 10 Tohm shunt on every
       node, the same netlist converges to one point. benches/gen_vce.py writes
       ``.option rshunt=1e13`` (0.5 pA at 5.25 V) into the deck
       (doc/notes/vce-operating-point.md).
     - vce bench at every corner in CI.
     - The CI run of e16c7c4 (clean clone) converged at every corner: spec 21 of 21, with
       vce_peak 1.457 V at worst.
   * - F4
     - eye_ratio and overshoot_pct were read at 2.386 Vppd (tt) and 2.376 Vppd (ss_hot) in the
       CI run of 3af377a: the 2.4 Vppd runs stopped within 1 % and the post accepted 2 %.
     - medium
     - The 2.4 Vppd swing makes at least two runs and stops within 0.2 %, the deck keeps the run
       before the last (pam4_24_prev.txt), and the post carries eye_ratio and overshoot_pct along
       the line through the last two runs to exactly 2.4 Vppd, as rlm is carried to 2.0 Vppd
       (houmz_meas --previous). pam4 and pam4_lo share the deck body.
     - tests/test_houmz_meas.py (test_eye_carried_to_2p4: known answer, both orders, a missing
       previous run); pam4 at tt.
     - Fixed: at tt the 2.4 Vppd runs gave 2.3153, 2.3859 and 2.3975 Vppd, and eye_ratio 0.9185
       and overshoot 2.05 % at exactly 2.4 Vppd; rlm 0.9647 (signoff sim of pam4 at tt with its
       five mismatch samples, run folder build/f4_tt, front end schematic, OUT extracted). The
       samples give eye_ratio 0.9100 to 0.9295 at 2.4 Vppd. A 2.4 Vppd swing whose first
       correction landed within 1 % now takes one more transient, which adds to CI's time.
   * - F5
     - Side a's bottom-pair emitters, tails and end of RE sat on one track (ea), side b's
       emitters on eb_top and its tails and end of RE on eb_bot, joined only at x = +-81 to 85 um:
       about 20 to 25 squares of Metal5 under TopMetal1 (0.2 to 0.4 ohm, estimated) in series
       with side b's half of RE (2.95 ohm) alone. The extraction is capacitance only, so no row
       saw it.
     - medium
     - RE in four flat pieces, one between the two units of each A-B pair, reached by each
       unit's emitter strip; ea and eb on one track each; each side's tails on a track of their
       own, linked to the emitter track at that side's end. layout/houmz_out.py computes each
       side's emitter-path resistance from the drawn tracks and the kit's typical ITF values and
       stops without a GDS when the sides differ by more than 5 % (layout/emitter_path.py,
       doc/notes/out-emitter-routing.md).
     - tests/test_emitter_path.py (known answers, both orders, refused inputs);
       ``signoff run signoff/houmz_out.toml`` on 8d7cc8c.
     - Fixed: side a 147.9 mohm, side b 148.0 mohm (0.08 % apart; 169.2 mohm each to RE alone),
       printed by make layout on 8d7cc8c. The run ends SIGNOFF PASS: no DRC violation, LVS
       matches, the planted collector swap is caught by LVS, and out_gain_1g is 11.999 dB at
       ss_hot (OUT extracted). The share to the tails alone differs by 11 % (450.0 and 499.4
       mohm); it carries the tails' DC only and is shown, not judged. Redrawn for the new bias: the CI run of fcb4c1c prints the same 147.9 and 148.0 mohm, and
       houmz_out ends SIGNOFF PASS with out_gain_1g 11.98 dB at ss_hot.
   * - F1
     - ss_hot's process, passives and temperature with VCC 3.465 V and VCCO 4.75 V: XQ1B1 at
       0.467 V (vce deck), because ecm followed VCC while the stack hangs from VCCO.
     - high
     - ecm's target is 0.068 VCCO + 0.103 VCC (houmz_cm): half of a VCCO-only target's slope,
       since 0.14 VCCO railed the CM loop at VCC 3.135 V with VCCO 5.25 V (N3). t2 follows t3,
       which follows the outputs (F6), and the taps were set on the vce deck with both rails at
       both ends (doc/notes/out-bias-rails.md). Rows vce_min_out (VCCO 4.75 V) and vce_peak_vcc
       (VCCO 5.25 V) run at VCC 3.135 and 3.465 V at every corner; vce_other and hv_vds run at
       both ends of both rails.
     - vce bench, rows vce_min_out, vce_peak_vcc, vce_other, hv_vds.
     - Met before CI in 20 vce runs (five corners, both ends of each rail, OUT extracted, commit
       03df60d): smallest VCE 0.528 V (XQ2B, ss_cold, VCC 3.465 V), the failing case itself
       0.533 V, peak 1.464 V (XQ1A, ff_cold, VCC 3.135 V, VCCO 5.25 V), vce_other 1.554 V.
       In the CI run of fcb4c1c: vce_min_out 0.5252 V (ss_cold, VCC 3.465 V), vce_peak_vcc
       1.465 V (ff_cold, VCC 3.135 V), vce_peak 1.457 V, vce_other 1.555 V, all met. The aim of
       0.55 V is not reached.
   * - F2
     - OUT's tails copied 100 uA through a reference at a thirteenth of their density over
       70 mV of degeneration: 20 % of tail current between the crossed corners.
     - high
     - ib_out is 1.4 mA (BIAS's copy scaled by 14, switch and cascode with it); QR is one stripe
       at the tails' density over RT's rppd at a thirtieth of its width, so the tails copy 30 ib
       by the resistor ratio. QR's collector resistor keeps its VCE at 0.69 V or more (N4).
     - out_dc (tail_ma) at the five corners and the twelve OUT cases of the grid.
     - Met: 41.25 to 42.70 mA against 41.82 mA at tt (-1.4 % to +2.1 %), out_dc on 3eab40c,
       schematic.
   * - F3
     - QY3 (Nx=5) at 2.41 mA a stripe at ss_hot's outer level, 119.5 C from its own heating;
       the junction table left out the heat of OUT's other devices.
     - medium
     - QY3 is Nx=7 (1.7 mA a stripe at 12 mA); C_D3 is 7.6 um, chosen between 8.4, 8 and
       7.6 um on out_dc's base phases and the top devices' dip (doc/notes/out-bias-rails.md).
       python/junction_report.py adds an estimate of the heat from OUT's other HBTs: a uniformly
       heated rectangle of the drawn area on a silicon half-space, computed, not simulated.
     - make junction-temp (doc/junction_temperature.md); tests/test_junction_report.py.
     - See doc/junction_temperature.md for the figures and the run that made them.
   * - F6
     - t3 held at 0.9 VCCO by a 222 ohm pull-down: 18.9 mA, 79 mW at tt.
     - low
     - No pull-down: t3 is 35 ohm from VCCO and carries only currents that are fixed ratios of
       the tails, so b3 falls from VCCO as the outputs fall through Rbt, in rppd too. A follower
       cannot serve here, since t3 sits within 0.8 V of VCCO.
     - power bench; vce bench.
     - Fixed: 603.2 mW at tt in the CI run of fcb4c1c (schematic, OUT extracted) against
       683.6 mW.
   * - N1
     - Review of the new levels: a single divider from t3 to three diodes cannot give both the
       tt levels and equal shares; the bottom pair falls under 0.52 V at ss, wcs, 95 C, VCCO
       4.75 V (computed 0.45 to 0.48 V).
     - high
     - Four diodes, t2's divider at 0.4 of the way to t3, a PMOS copy of the lift's reference
       into the diodes, and the taps set on the vce deck (doc/notes/out-bias-rails.md).
     - vce bench at both ends of both rails.
     - Met: 0.533 V at that case (vce, OUT extracted, 03df60d).
   * - N2
     - Review of the new levels: with VCC at 0 V and VCCO up, t3 sits near VCCO with no
       pull-down, and the bottom pair was computed at 2.1 to 2.3 V against the card's 1.6 V.
     - high
     - Not rerun: make rail-ramp was not run on the new bias. Listed in signoff/pending.
     - make rail-ramp (outside CI).
     - Open.
   * - N3
     - Review of the new levels: a VCCO-only target railed the CM loop at low VCC with high VCCO,
       and with VCCO at 0 V drove the VGA's sinks to their limit.
     - high
     - The mixed target (F1). With VCCO down, an NMOS released at 0.3 VCCO holds cm at 0 V
       (0.3 VCC since X4).
     - fe_cm at ss, 0 C, VCC 3.135 V, VCCO 5.25 V, and at tt with VCCO 0 V.
     - Fixed: ecm 0.694 V with 96 degrees at the railed case (it read ecm 0.711 V against a
       0.735 V target, with no unity crossing), and cm at 23 mV with VCCO at 0 V (fe_cm,
       schematic).
   * - N4
     - Review of the new levels: QR's VCE, two VBE less RRC's drop, computed 0.48 to 0.51 V at
       ss, wcs, 95 C; QR and the tails heat differently.
     - high
     - RRC is 0.6 kohm; the tail current is judged over the grid (F2).
     - vce bench (QR is an OUT HBT in vce_min_out).
     - Fixed: QR at 0.69 V or more over the 20 vce runs of F1.
   * - N5
     - Review of the new levels: with ecm on VCCO, the front end's peaks can move to VCCO
       4.75 V, where the vce bench took none.
     - medium
     - vce_other and hv_vds run at both ends of both rails (F1).
     - vce bench.
     - vce_other 1.534 V at ff_hot with VCCO 4.75 V and 1.554 V at ss_cold with VCCO 5.25 V,
       against 1.6 V (OUT extracted, 03df60d).
   * - T1
     - The specification's count of planted circuit faults: aux_swap stays uncaught.
     - medium
     - A second circuit fault, dcoc_polarity (tests/faults/dcoc_polarity.patch): DCOC's two
       output resistors crossed, so the offset loop's feedback turns positive. The loop bench
       prints a margin of 0 when the return at 1 Hz is not negative feedback above unity, which
       it used to leave as an ngspice error.
     - [[fault]] dcoc_polarity, row loop_pm, in signoff/houmz.toml.
     - Caught in the CI run of fcb4c1c (loop_pm fails at every corner under the patch); aux_swap
       stays a listed miss (its copy stops in ngspice at every corner).
   * - C1
     - Documents omitted conditions: the offset loop at low VCC, high VCCO; the offset row's case; the
       rail-ramp record's bias and ramps; 50 fF pads.
     - medium
     - Each stated.
     - tests/test_datasheet.py
     - Stated; no new run.
