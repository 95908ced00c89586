# OUT with VCC down: the VCC-down clamp and the c2 pull-downs

OUT runs from VCCO alone, but its tail reference ib comes from BIAS on VCC. With VCC at 0 V and
VCCO up, OUT has no tail current while the upper-base ladder (t2 from QF2, t3 from RLT and RPT)
stays up, so b2 sits near 2.9 V and b3 near 4.5 V at VCCO 5.0 V. The stack then carries no
current, and its collectors float one small VBE under the bases above them: c1 near b2 - 0.35 V
and c2 near b3 - 0.37 V. The bottom emitters sink with ecm, which RECM pulls towards 0 V. QH's
collector hangs from t2 through RH while its base and emitter have no current, so its VCE is t2.

Before the change (rail_ramp, whole driver on its schematic, commit f35fe08, VCCO ramped in 1 us
with VCC at 0 V, then the settled state after the 100 us ramp):

| corner | ecm | Q1 VCE | QX1 VCE | Q2 VCE | QH VCE |
|---|---|---|---|---|---|
| tt | 0.64 V | 1.92 / 1.64 V | 1.92 / 1.64 V | 1.62 / 1.61 V | 2.92 V |
| ff_hot | 0.75 V | 1.61 / 1.39 V | 1.62 / 1.39 V | 1.54 / 1.54 V | 2.77 V |
| ss_cold | 0.38 V | 2.04 / 1.82 V | 2.04 / 1.82 V | 1.51 / 1.51 V | 2.81 V |

## Fix

Two groups of devices in cells/houmz_out.spice now share the stack's voltage while OUT has no
bias. Both are idle in operation.

| device | size | role |
|---|---|---|
| XRCL | rppd 0.5/26 um | about 0.2 mA from VCCO into kcl |
| XMCD | sg13_hv_nmos 10/1 um, diode | carries that current from kcl into ecm |
| XMCL | sg13_hv_nmos 10/1 um, gate on ib | shunts kcl to ground while ib is biased |
| XRL2A, XRL2B | rhigh 0.5/14 um (38 kohm) | c2a and c2b to ground |

With ib at 0 V, MCL is off and MCD lifts ecm, and with it ea and eb, to 1.08 to 1.25 V. RCL is
rppd like RECM, so that level holds over the res corners. The c2 pull-downs draw enough current
through Q3 to hold c2 one VBE under b3. Q2's share is then t3 - t2 less about 0.3 V, and Q1's is
b2 - 0.35 V - ecm. A MOS diode is used for MCD, because an HBT diode would sit 0.4 V reverse
biased in operation, and its negative VCE would count in vce_min_out.

In operation MCL holds kcl at 0.19 to 0.34 V (operating point of a scratch deck of the whole
driver on its schematic, at tt, ss_cold, ff_hot and ff_cold), so MCD is 0.4 V or more reverse
biased. RL2A and RL2B draw about 70 uA from c2, which Q3 supplies and Q2 and Q1 never see.

The layout (layout/houmz_out.py) places MCD, MCL and RCL in the bottom row, and ecm reaches the
channel on Metal2 along the row's left edge. RL2A and RL2B sit above the gap between the two
stacks, mirrored, with Metal4 risers from the c2 plates and a Metal5 ground line from the ground
lanes of the auxiliary columns.

## Results

rail_ramp, make rail-ramp at each corner (whole driver on its schematic, commit fb9a881), case
vcco_alone_vcc_0 with 1 us and 100 us ramps, worst of both (ecm at the end of the run):

| corner | ecm | Q1 VCE | QX1, QY1 VCE | Q2 VCE | QY2 VCE | QF2 VCE | QH VCE |
|---|---|---|---|---|---|---|---|
| tt | 1.16 V | 1.42 V | 1.42 V | 1.44 V | 1.45 V | 1.58 V | 2.92 V |
| ff_hot | 1.09 V | 1.39 V | 1.40 V | 1.31 V | 1.40 V | 1.51 V | 2.77 V |
| ss_cold | 1.08 V | 1.31 V | 1.31 V | 1.36 V | 1.35 V | 1.47 V | 2.81 V |

The rail ramp holds VCCO at the corner's value, so it does not show VCCO at 5.25 V. A scratch
deck of the same case (whole driver, schematic, VCCO ramped in 1 us and held 20 us, VCC at 0 V)
gave, at VCCO 5.25 V, Q1 1.42 V, Q2 1.56 V, QY2 1.53 V and QF2 1.67 V at ss_cold, and Q1 1.41 V,
Q2 1.54 V and QF2 1.66 V at ff_cold, with ecm at 1.22 and 1.24 V. With the cells of 2be6025 the
same deck gave Q1 2.10 V, Q2 1.71 V and QF2 1.67 V at ss_cold. QF2, the middle tap's follower,
takes VCCO's rise between t2 and its collector on t3, and the clamp does not reach it.

The rows the change can move, OUT extracted (signoff sim, --samples 0), before and after. The
before figures come from the CI run of 28b6b3c, whose cells, layout and benches differ from
2be6025 only in comments. The after figures were run on the cells and layout of fb9a881, just
before that commit:

| row | corner | before | after |
|---|---|---|---|
| vce_peak | ff_hot, VCCO 5.25 V | 1.443 V | 1.435 V |
| vce_min_out | ss_hot, VCCO 4.75 V | 0.5368 V | 0.5367 V |
| swing_p1db | ff_hot | 2.851 Vppd | 2.871 Vppd |
| gain_1g | ss_hot | 19.97 dB | 19.96 dB |
| bw_3db | ss_hot | 19.26 GHz | 19.23 GHz |
| loop_pm | ss_cold | 84.65 deg | 84.66 deg |
| power | tt | 680.2 mW | 682.5 mW |
| rlm | ff_hot | 0.91995 | 0.91952 |
| main_all (eye_ratio) | ff_hot | 0.864 | 0.8632 |

cm_pm read 95.0 deg at ss_cold. signoff run signoff/houmz_out.toml ended SIGNOFF PASS with
out_gain_1g at 11.99 dB.

## Still over the card's 1.6 V

QH keeps VCE = t2 with VCC down (2.77 to 2.92 V in the table). One attempt was made:

- MCH, an sg13_hv_nmos of 20/0.5 um with its gate on kcl, from QH's collector to ground. In the
  scratch deck QH's VCE fell to 0.29 to 0.50 V at tt, ss_cold, ff_hot and ff_cold. The vce bench
  on the schematic at ff_hot with VCCO 5.25 V then lost its operating point (gmin and source
  stepping failed; without MCH the same deck converged). MCH also closes a loop that could hold
  OUT off with bias present: MCH starves QH, QH's base current then leaves through its
  collector, ib falls and MCL lets kcl rise again. The failed operating point was not traced to
  that loop. MCH was taken out, and no row was run with it.

A fix for QH needs a release signal that does not pass through QH, for example a second output
of BIAS that is present only with VCC up.

RHT, a 6.6 kohm rppd from QH's collector to tb, later took QH down to 1.86 to 1.96 V in this case
(doc/notes/out-helper-vcco-ramp.md), still over the card.

The VCC ramp with VCCO up is a separate case, described in doc/notes/out-vcc-ramp.md.
