# HOUMZ review table

One line for each finding of the plan's design review (DR1-DR10) and of its second review
(cases 1-3), naming what shows it in this project and where it stands. "Met" means the named
row passed in the named run; a row that is not met stands in signoff/pending with its best
figure. Source of every figure: the schematic (no block is drawn yet); the figures are those of
`signoff sim signoff/houmz.toml BENCH --corner C`, one bench at one corner, on the cells of this
commit (2026-12-19), and of the CI run named in the README (9702a55).

| finding | what the project does | shown by | stands |
|---|---|---|---|
| DR1 auxiliary pairs span the upper-base voltage | each auxiliary path of houmz_out is stacked to the height of the base it drives (one cascode for the middle base, two for the top base), bases of the cascodes at the upper bases' common modes | vce bench, row vce_peak, every OUT HBT probed by name (benches/gen_vce.py) | vce_peak met at five corners with VCCO 5.25 V (1.49 V at ff_hot, the closest); the planted aux-swap fault is not built yet (pending) |
| DR2 pattern transients store the first symbol | every pattern holds zero differential through the operating point and 8 symbols of lead-in (tests/cases/gen_prbs7_pam4.py); the pam4 post script refuses a run whose output exceeds 20 mV at t = 0 (--t0-check) | pam4 post (houmz_meas --t0-check), main_tt | met at tt |
| DR3 vertical budget over corners | upper-base DC from taps t2/t3 of a ladder from VCCO; bottom-emitter common mode held at 0.70 V by the CM loop (houmz_cm); stripes at 1.8 mA or less at the 54 mA peak | rows swing_p1db, vce_peak, rlm, main_all at five corners; row cm_pm (loop bench) | cm_pm met at five corners; the VCCO tolerance now splits between the bottom and middle devices (doc/notes/out-ladder-vcco.md); swing_p1db and main_all met at five corners (eye 0.823 at ss_hot, the lowest); rlm open at ss_hot, 0.919 (pending) |
| DR4 devices outside OUT over their safe area | BUF collector rppd drop with bypass; DCOC's rhigh/cap_cmim pre-filter and VCCO-fed follower; sg13_hv within 3.3 V | rows vce_other and hv_vds (vce bench, every corner, VCCO 5.25 V) | hv_vds met at five corners (2.39 V at most); vce_other open at ss_cold, 1.614 V on the VGA pair (pending) |
| DR5 gain at ss_hot | gain placed in OUT (+12.5 dB block) and VGA (+10.5 dB) | row gain_1g at ss_hot (ac bench) | met at five corners |
| DR6 bandwidth at ss_hot | VGA with L1 200 pH, OUT with L2 200 pH | row bw_3db at ss_hot (ac bench) | met at five corners |
| DR7 bench references | S21dd over half the source EMF (benches/ac.sp); swing V3 - V0 at symbol centres from the RLM level extraction (python/houmz_meas.py); P1dB as twice the differential fundamental | tests/test_houmz_meas.py (known answers, both orders, bad files) | tests pass in CI |
| DR8 a rail missing or late | BIAS feeds ib_out only while VCCO is up; OUT's beta helper hangs from its VCCO ladder | the rail-ramp make target | not built yet (pending: rail_ramp) |
| DR9 offset-loop sign and injection point | DCOC injects at IN's follower outputs (behind the terminations); phase margin from the signed return ratio, a positive DC return prints 0 | row s11 from 100 kHz, row loop_pm (benches/loop.sp), stretch row offset | s11 and loop_pm met at five corners; offset (stretch) 19.7 mV at worst over 30 samples |
| DR10 CI cost | one .ac per deck and at most three PRBS7 runs per swing (a single correction missed the 2 % swing check at the hot corners and under mismatch: doc/notes/pam4-amplitude.md); only the needed nodes saved in the long benches; main_mc at 5 samples | the time of each bench in CI's log; CI time in README | see README |
| second review 1: swing rows pass on a driver that cannot reach 2.4 Vppd | pam4 measures V3 - V0 at the symbol centres of each final run and prints rlm or eye_ratio only within 2 % of 2.0 or 2.4 Vppd; vce writes its probes only when the final run's settled V3 - V0 is within 2 % of 2.4 V; the amplitude is corrected from each run's symbol-centre levels until a run is within 1 % (three runs at most) | pam4 post, vce deck | fixed |
| second review 2: VCCO up with VCC down | BIAS's ib_out and DCOC's followers were checked with one rail off in block benches (dcoc_rails, bias_out); no clamp for ecm or DCOC's gates yet | rail-ramp target with MOS terminal voltages and reverse VBE | not built yet (pending: rail_ramp, vcc_down_clamps) |
| second review 3: VGA saturates at ff_hot at reduced gain | a 0.20 V level shift (rppd bypassed by cap_cmim) in houmz_in between the followers and the VGA bases (0.25 V put the VGA at 1.63 V at ss_cold, doc/notes/vce-window.md); pam4 at the lowest control as project rows main_lo and rlm_lo at every corner | pam4_lo bench, rows main_lo, rlm_lo; vce_other | main_lo and rlm_lo met at five corners (eye 0.775 at ss_hot, the lowest); the window is not closed: the VGA pair reaches 1.614 V at ss_cold (vce_other, pending), as the level shift cannot serve both ends |
