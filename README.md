# HOUMZ: 28 GBd PAM4 linear driver for a travelling-wave silicon Mach-Zehnder modulator (IHP SG13G2)

HOUMZ is a linear differential driver that delivers 2.4 Vppd at 28 GBd PAM4 into a
travelling-wave silicon Mach-Zehnder modulator: a 50 ohm line per side ending in a 100 ohm
differential termination, the driver's outputs back-terminated in 50 ohm rppd to the output
rail. A variable-gain front end runs from 3.3 V; the output stage is a breakdown-voltage
multiplier of three stacked npn13G2 a side on its own 5.0 V rail, whose upper bases are driven
by auxiliary paths stacked to their own height and delayed by collector capacitors to arrive in
step with the outputs. A slow offset loop injects its correction behind the input terminations,
and a slow common-mode loop holds the output stage's bottom emitters at 0.068 VCCO + 0.103 VCC
(0.68 V). Every block is a hand-written SPICE subcircuit of the kit's devices, simulated in
ngspice.

## Block diagram

```
 VCC 3.3 V                                                     VCCO 5.0 V
    |                                                              |  L2 100 pH (Q 10)
 Rt 50 (rppd)        L1 90 pH (Q 10) to VCC                        |  Rbt 50 (rppd)
inp -+-> IN --------> VGA -------------> BUF --------> OUT ---------+--> outp -- 50 ohm line --+
inn -+-> followers,   degenerated pair,  followers,    3-high stack,    outn -- 50 ohm line --+-- 100 ohm
         tracking     two triode NMOS    collector     aux paths from the
         level shift  on vgc dividers,   drop          bottom emitters to
            ^         switched peaking                 the upper bases (C_D),
            |         cap, low-control                 taps t2/t3, output lift
            |         pole, CM sinks on cm
            |              ^ cm                             | ecm (bottom-emitter common mode)
            |              +------- CM: slow loop, 0.68 V <-+
            +---------- DCOC: pre-filter, follower, low-pass, MOS pair, current out <-- outp/outn
 iref 100 uA --> BIAS: one reference, 100 uA to each block's ib, 1.4 mA to OUT's while VCCO is up
```

## Results

Every figure below comes from the whole driver on transistors in ngspice, measured by the run
named in the table's first line. The output stage is drawn (layout/houmz_out.py) and simulated
from its extracted netlist (capacitance only) in every row; the other blocks are schematic
netlists with estimated wire loads. The last row is the drawn OUT alone (signoff/houmz_out.toml),
whose run also holds zero DRC errors and an LVS match. Only `SIGNOFF PASS` is signed off; the
driver's sign-off ends `SIGNOFF OPEN`, and every row or part that is not met or not built yet
stands in [signoff/pending](signoff/pending) with its reason.

<!-- results:begin -->
Figures from `signoff run signoff/houmz.toml and signoff/houmz_out.toml in .ci/run, clean clone of e16c7c4, 2026-12-21: SIGNOFF OPEN and SIGNOFF PASS`; source: the netlist named in each row.

| row | figure | limit | worst value | where | met | source |
|---|---|---|---|---|---|---|
| gain_1g | ac.gain_1g_db | at least 18 dB | 20.58 dB | ss_hot | yes | schematic, OUT extracted |
| bw_3db | ac.bw_3db_ghz | at least 16 GHz | 17.13 GHz | ss_hot | yes | schematic, OUT extracted |
| swing_p1db | p1db.swing_p1db_vppd | at least 2.4 Vppd | 3.005 Vppd | ff_hot | yes | schematic, OUT extracted |
| vce_peak | vce.vce_peak_v | at most 1.5 V | 1.457 V | ff_hot vcco=5.25 | yes | schematic, OUT extracted |
| rlm | pam4.rlm | at least 0.92 | 0.9356  | ff_hot | yes | schematic, OUT extracted |
| s11 | s11.s11_max_db | at most -10 dB | -15.94 dB | ss_hot | yes | schematic, OUT extracted |
| loop_pm | loop.pm_deg | at least 60 deg | 83.48 deg | ss_cold | yes | schematic, OUT extracted |
| cm_pm | loop.cm_pm_deg | at least 60 deg | 89.7 deg | ff_hot | yes | schematic, OUT extracted |
| power | power.total_mw | at most 900 mW | 603.3 mW | tt | yes | schematic, OUT extracted |
| main_tt | pam4.eye_ratio | at least 0.5 | 0.9165  | tt | yes | schematic, OUT extracted |
| main_all | pam4.eye_ratio | at least 0.5 | 0.8515  | ss_cold | yes | schematic, OUT extracted |
| main_mc | pam4.eye_ratio | at least 0.5 | 0.8993  | tt sample 1 | yes | schematic, OUT extracted |
| model_gain | model.gain_err_db | at most 0.7 dB | 0.03091 dB | ff_hot | yes | model against schematic, OUT extracted |
| offset (stretch) | offset.vos_out_mv | at most 15 mV | 9.088 mV | tt sample 20 | yes | schematic, OUT extracted |
| rlm_prbs15 (stretch) | model.rlm_prbs15 | at least 0.95 | 0.9147  | ff_hot | no | model |
| vce_other | vce.vce_other_v | at most 1.6 V | 1.554 V | ss_cold vcco=5.25 vdd=3.135 | yes | schematic, OUT extracted |
| hv_vds | vce.hv_vds_max_v | at most 3.3 V | 2.735 V | ss_cold vcco=5.25 vdd=3.465 | yes | schematic, OUT extracted |
| main_lo | pam4_lo.eye_ratio | at least 0.5 | 0.6937  | ss_hot | yes | schematic, OUT extracted |
| rlm_lo | pam4_lo.rlm | at least 0.92 | 0.9395  | ff_hot | yes | schematic, OUT extracted |
| vce_min_out | vce.vce_min_out_v | at least 0.52 V | 0.5252 V | ss_cold vcco=4.75 vdd=3.465 | yes | schematic, OUT extracted |
| vce_peak_vcc | vce.vce_peak_v | at most 1.5 V | 1.465 V | ff_cold vcco=5.25 vdd=3.135 | yes | schematic, OUT extracted |
| overshoot | pam4.overshoot_pct | at most 15 % | 6.133 % | ss_hot | yes | schematic, OUT extracted |
| overshoot_lo | pam4_lo.overshoot_pct | at most 15 % | 9.606 % | ss_hot | yes | schematic, OUT extracted |
| out_gain_1g | out_gain.gain_1g_db | at least 11.5 dB | 11.98 dB | ss_hot | yes | OUT extracted |
<!-- results:end -->

The offset row (stretch) is measured at the typical corner and maximum gain control only. The row fails
at the hot corners at the lowest gain control: there 2 of 60 samples are over 15 mV, 15.34 mV at
most (the offset bench at ff_hot and ss_hot with vgc = 0, on 95efe3f: schematic, OUT extracted).

The datasheet, [doc/datasheet.md](doc/datasheet.md), is generated from the same run by
python/datasheet.py (`make datasheet`): key parameters with their corners and sources, the
signal interface, ratings, supply per rail, area, curves and a comparison with published drivers.

![PAM4 eye at 2.4 Vppd, typical corner](doc/eye_tt.png)

The eye: v(tp, tn) at the termination, 28 GBd PRBS7 PAM4, the last 2.4 Vppd run (2.397 Vppd), maximum control, typical
corner, front end schematic and OUT extracted; from the pam4 run at tt of the run named in the
table (python/houmz_plot.py).

![The drawn output stage](doc/houmz_out_layout.png)

The output stage as drawn by layout/houmz_out.py (`make layout-png`): 308.2 x 222.8 um, 68,667
um2 as the script prints it in the CI run of e16c7c4, the same as houmz_out.area_um2 of that
run's `signoff run signoff/houmz_out.toml`. The
two stacks sit at the top with the common-centroid bottom pair (ABBA ABBA, a shorted dummy at
each end) between them and the output-lift PMOS above them. Under the bottom pair, RE is drawn
in four flat pieces, one between the two units of each A-B pair, and each unit's emitter strip
runs down to its piece and to its side's emitter track (ea or eb). The tails sit below, side a's
on the left and side b's on the right, and reach their side's track by a link at that side's
end. The script prints each side's emitter-path resistance from the drawn tracks and stops
without a GDS when the two sides differ by more than 5 %. Each side's auxiliary paths sit in a
column beside its stack, and the middle devices' pull-downs above the gap between the stacks.
The bottom row holds the tail reference, the helper and its diode, the VCC-down clamp on ecm,
the middle tap (its divider from t3, the PMOS that feeds its four diodes, and its follower), the
top tap's resistor in two halves, and the resistors that set b2, b3 and the output lift's
reference, each device reaching a channel of tracks above the row. The large cap_cmim sit along
the bottom edge.

## Two commands

    make          # the main job: the whole driver at 28 GBd PRBS7 PAM4, typical corner, eye plot in build/eye_tt.png
    make test     # what CI runs (.ci/run): the module's tests, the generated files' checks, signoff run

`.ci/run` installs the Python packages (numpy, pytest, matplotlib) and checks for ngspice and
signoff before it runs `make test`; it prints signoff/pending before and after.

## CI cost

<!-- citime:begin -->
The whole of .ci/run took 2567 s on 8 cores (run of e16c7c4 on a clean clone, 2026-12-21), over
the 30-minute aim. Against the run of 3af377a (1770 s) it makes 91 runs instead of 76: the vce
rows run at both ends of VCC and VCCO (25 runs), and pam4's 2.4 Vppd swing takes at least two
transients so that its eye is read at exactly 2.4 Vppd. p1db runs at 2 ps steps, which gives
the same 1 dB point in half the time. Each deck bench's runs and summed minutes in the driver's
run (one ngspice thread a run, python/bench_times.py; the model bench is a command and is not in
this list):

```
bench      runs  minutes  longest run
ac            5      0.5  ss_hot 7 s
loop          5      1.6  ff_hot 26 s
offset       30      1.4  tt_sample_18 4 s
p1db          5     25.9  ss_hot 334 s
pam4         10     65.6  ff_hot 467 s
pam4_lo       5     35.7  ff_hot 502 s
power         1      1.2  tt 73 s
s11           5      0.5  ss_hot 8 s
vce          25     49.5  ff_hot_vcco_5.25_vdd_3.465 156 s
all          91    181.8
```
<!-- citime:end -->

## Tools

- **signoff**, the project's sign-off command (on the machine's PATH; `signoff help`). It judges
  every row of the locked limits over the five corners and mismatch. Its last line is the verdict:
  only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that all that failed stands in
  signoff/pending.
- **ngspice** 45 with the IHP SG13G2 models under `$PDK_ROOT` (signoff loads each corner's
  sections).
- **Python 3.11** with numpy, pytest and matplotlib: python/houmz_meas.py (RLM, eye, swing,
  compression, VCE), python/houmz_plot.py (eye plot), python/results_table.py (the table above),
  python/bench_times.py (each bench's time, printed by CI), python/datasheet.py (the datasheet and
  its curves from a whole sign-off run, `make datasheet`).
- **KLayout** 0.30 with the kit's PCells (library SG13_dev): layout/houmz_out.py draws the output
  stage (`make layout`), layout/houmz_out_png.py its picture; signoff runs the kit's DRC, Magic and
  netgen for LVS and extraction.
- **Verilator** 5 and **Icarus Verilog** 13: model/houmz.sv, the real-number model, and its
  self-checking testbench model/tb_houmz.sv (`make model-test`); the model bench
  (python/model_bench.py) runs the model in both and fails if they disagree.

HOUMZ has no logic (its gain control is a continuous voltage), so it has no OpenROAD flow and no
logic bench.

## Bench definitions

Each bench is a plain ngspice deck in benches/ that includes cells/houmz_top.spice and
benches/houmz_fixture.inc: rails from the corner, 100 uA into iref, 50 ohm sources whose EMF
sits at the pads' own level, 50 ohm lines (benches/houmz_line.inc, 50 ps) into 100 ohm.
Every figure assumes 50 fF on each pad and no ESD protection (the top level's estimate,
cells/houmz_top.spice).

| bench | figures | definition |
|---|---|---|
| ac | gain_1g_db, bw_3db_ghz, peaking_db | S21dd = v(tp,tn) over half the differential EMF, at 1 GHz and maximum control (vgc = VCC); bandwidth: first frequency above 1 GHz where S21dd is 3 dB under its 1 GHz value |
| s11 | s11_max_db | S11dd = 2 v(inp,inn)/EMF - 1, worst from 100 kHz to 15 GHz, maximum control |
| p1db | swing_p1db_vppd | 1 GHz sine from 0.2 to 2.2 times the amplitude of a linear 2.4 Vppd; twice the differential fundamental where the gain is 1 dB under the smallest input's |
| vce | vce_peak_v, vce_min_out_v, vce_other_v, hv_vds_max_v | 0-3-0 PAM4 steps, overshoot included, at the lowest (vgc = 0) and the highest control, each at a settled V3 - V0 of 2.4 to 2.448 V (the amplitude is corrected until it is, three runs at most; otherwise no probe is written); the worse control counts: peak and smallest VCE of every OUT HBT, peak VCE of every other HBT, and the largest VDS or VGD of every sg13_hv MOS, each named in the log (benches/gen_vce.py writes the deck from the cells); beside the rating it reports the card's safe-area values (gate to body, source and drain to body) and the largest gate voltage against VCC, with no row on them. Run at VCCO 5.25 V for the peaks and 4.75 V for the smallest VCE |
| pam4, pam4_lo | rlm, rlm_fit, eye_ratio, overshoot_pct | 28 GBd PRBS7 PAM4 at maximum (pam4) and lowest (pam4_lo) control; rlm at 2.0 Vppd takes each level as the mean of that level's symbol-centre samples, so it includes the pattern's inter-symbol interference and is stricter than IEEE 802.3bs clause 120D.3.1.2, which removes it; rlm_fit, printed beside it, takes the levels from a least-squares fit of four level constants and linear terms in the two preceding and the one following symbol; eye_ratio (smallest of the three eyes over one third of V3 - V0) and overshoot_pct (largest excursion past V3 or V0 over (V3 - V0) / 2) at 2.4 Vppd; swing is V3 - V0 at the symbol centres; each amplitude starts from the 100 MHz gain and is corrected from each run's swing, at least two runs a swing and a third unless the second is within 0.2 %; the sampling phase is the one the first run of each swing picks; every figure is carried along the line through its swing's last two runs to exactly 2.0 Vppd (rlm, rlm_fit) or 2.4 Vppd (eye_ratio, overshoot_pct); no figure if the last run's swing misses its target by 2 % or the output exceeds 20 mV at t = 0 |
| loop | pm_deg, ugf_mhz, cm_pm_deg | signed return ratios of the offset loop (worst of lowest and highest control) and of the common-mode loop, broken with 1 GH / 1 F; a return at 1 Hz that is positive or under unity prints 0 |
| power | total_mw | average power of both rails over the PRBS7 transient at 2.4 Vppd |
| offset | vos_out_mv | differential output offset at the operating point under fixed-seed mismatch, loop active, no trim |

## Files

- cells/: one block a file (houmz_in, houmz_vga, houmz_buf, houmz_out, houmz_cm, houmz_dcoc,
  houmz_bias), the coil model and the top.
- layout/: the output stage drawn by script (houmz_out.py), the resistance of its drawn emitter
  paths (emitter_path.py) and its picture (houmz_out_png.py).
- benches/: the decks above; benches/blocks/: block benches (each block alone with its next
  stage as load), run one at a time with `signoff sim benches/blocks/blocks.toml BENCH --corner tt`.
- signoff/: houmz.toml (the whole driver, every row, the extracted OUT in place),
  houmz_out.toml (the drawn OUT alone: DRC, LVS, extraction, its gain row), houmz.limits.toml
  (the locked limits, unchanged), pending (what is open).
- benches/crossed.toml and python/crossed_report.py: outside CI, `make crossed` runs each
  block's shortest bench and the whole driver's vce, ac and loop benches over a grid of 20
  cases, recorded in doc/crossed_corners.md with every failure. The grid takes ss and ff each
  with its own passives, VCC at 3.135 and 3.465 V, VCCO at 4.75 and 5.25 V, at 0 and 95 C (16
  cases), and crosses the passives against the transistors at 0 and 95 C with VCC 3.465 V and
  VCCO 4.75 V (4 cases). You can run some cases with `make crossed CASES=g_ss_3135_4750_0,rc_ff_wcs_95`,
  set the workers with `JOBS=` (6 at most, one ngspice thread each) and the largest number of
  runs with `MAX_RUNS=` (160, the whole grid). `make crossed-pam4 CASE=NAME` runs pam4 at one
  case and writes no record.
- benches/gen_rails.py, benches/gen_overdrive.py and their reports in python/: outside CI,
  `make rail-ramp` powers the driver up with the rails ramped alone and in both orders,
  `make junction-temp` tabulates every HBT's self-heating at 95 C (with a computed estimate of the
  heat that OUT's other devices add under each of OUT's HBTs), and `make overdrive` drives it
  to 3 Vppd at VCCO 5.25 V; each records every device's stress against the model card's values,
  failures too, in doc/rail_ramp.md, doc/junction_temperature.md and doc/overdrive.md. Their
  decks are written from the cells into build/decks/ when you run these targets, and are not
  committed (benches/rails.toml and benches/overdrive.toml name them there).
- Generated decks: benches/vce.sp, the one that CI's configurations name, is committed and
  written by benches/gen_vce.py from the cells; `make generated` (part of `make test`) fails if
  it differs from what the generator writes now.
- python/, tests/ (tests/cases/: the PRBS7 PAM4 stimuli and their generator; tests/faults/: the
  planted faults, each a patch that signoff applies to a copy).
- doc/design_review.rst (the review table), doc/notes/ (each design failure met, its cause and fix).
