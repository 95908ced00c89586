# Front end over its ratings during a rail ramp

Symptom: rail_ramp (whole driver, schematic, commit f35fe08). Besides OUT (its own notes), these
front-end devices pass the card's values while a rail ramps. Each settles well under them once
both rails are up.

| device | peak | card | corner | case |
|---|---|---|---|---|
| DCOC followers (QFP1-4, QFN1-4) | VCE 2.023 V | 1.6 V | ss_cold | vcco_alone_vcc_up, 1 us |
| BUF sinks (XQ3, XQ4) | VCE 1.810 V | 1.6 V | ff_hot | vcc_then_vcco, 1 us |
| VGA pair (XQ1, XQ2) | VCE 1.655 V | 1.6 V | ss_cold | vcc_alone_vcco_0, 100 us |
| VGA and BUF references (XQ0) | VCE 1.665 V | 1.6 V | ss_cold | vcc_then_vcco, 1 us |
| DCOC first stage (MN1, MN2) | VDS, VGD 3.465 V | 3.0 V | ff_hot | VCCO at 0 V, VCC up |
| BIAS ib_out inverter (XMGI) | VDS, VGD 3.465 V | 3.0 V | ff_hot | VCCO at 0 V, VCC up |

The causes below come from scratch runs of rail_ramp's cases that also write the waveforms of
the nodes named (under build/, schematic). The followers have their own note,
dcoc-follower-vcco-ramp.md.

## BUF sinks: CM's output starts at 0 V

Cause: CM's dominant-pole cap (2.4 pF) went to gnd, so cm stays near 0 V while VCC rises, and
the loop lifts it only at its own small-signal rate (5 uS through the 200 kohm degeneration,
about 1.4 V/us at ff_hot). At the end of a 1 us VCC ramp cm was 0.58 V against 1.37 V settled.
The VGA's sinks carried almost nothing, so the VGA's outputs sat at 3.01 V against 2.38 V
settled and BUF's outputs at 2.19 V against 1.57 V. The sinks' VCE followed them.

Fix: the cap is split, 0.84 pF from cm to VCC and 1.56 pF to gnd, so a VCC ramp drags cm to
about 0.35 VCC. cm settles at 0.25 VCC (ss_cold) to 0.40 VCC (ff_hot), so the sinks start near
their current. The loop sees the same 2.4 pF to AC ground, and cm_pm did not move.

| split (VCC / gnd) | BUF sinks, ff_hot, vcc_then_vcco, 1 us | run |
|---|---|---|
| 0 / 2.4 pF | 1.810 V | rail_ramp, f35fe08 |
| 0.72 / 1.68 pF | 1.561 V | scratch case, 2be6025 with this split and the DCOC feed |
| 0.84 / 1.56 pF | 1.484 V | scratch case, cells of 4b7d3f1 (same CM cell as e69c973) |
| 0.84 / 1.56 pF, every case and corner | 1.484 V (worst, ff_hot) | rail_ramp, e69c973 |

## VGA pair: two VBE at 0 C while the loads carry no current

Cause: on a slow VCC ramp at ss_cold the bottom-emitter common mode lies under CM's target
(0.21 VCC) until VCC reaches about 3.0 V (ecm 0.18 V against 0.39 V at VCC 1.85 V). The loop
therefore holds cm low (0.15 V) and the VGA's sinks off, which is its correct response. The
VGA's tails are not biased yet, because BIAS's mirrors have no headroom, so the loads carry
only 0.36 mA. The collectors sit at VCC and the emitters two VBE under the pads (IN's follower
and the pair): VCE is 2 VBE at 0 C, 1.65 V with VCC at 1.85 V. It falls under 1.6 V again from
VCC 2.1 V on, as the tails start to draw current through the loads.

Not mended. Within the pair nothing takes the 55 mV. Each attempt below ran the case
vcc_alone_vcco_0 (100 us) at ss_cold unless named otherwise, and the last two were not kept:

| attempt | VGA pair VCE | run |
|---|---|---|
| CM's cap split (above) | 1.654 V, and 1.650 V with the 1 us ramp | rail_ramp, e69c973 |
| 30 ohm in place of 15 ohm in the collectors (XRQ1/2) | 1.651 V | scratch case, f9362e6 with this change |
| Nx=10 for the pair | 1.637 V | scratch case, f9362e6 with this change |

The split leaves it because at that VCC the loop and not the cap holds cm. More collector
resistance drops little at 0.36 mA, and Nx=10 lowers VBE by 17 mV at the cost of twice the
pair's capacitance in the signal path.

The levers sit outside the pair: IN's level shift at low VCC, or the VGA's loads and tails.

The waveforms of that case on b1ed8b4 (the same on d9b351c) show why the tails cannot take it
either. The pads sit at VCC, and IN's outputs sit one follower VBE under them (0.874 V at VCC 1.85
V, with no current in the 150 ohm shift because DCOC's output balances it). With the sinks off,
the pair's current I is all the loads carry, so its VCE is 0.874 V + VBE(I) - R x I, with R the 72
ohm load and the 15 ohm collector resistor. That sum is largest where VT / I = R, near 0.3 mA,
whatever VCC the tails reach it at. At 0.31 mA in the run it is 0.874 + 0.811 - 0.027 = 1.66 V,
and the run read 1.654 V. Bringing the tails on earlier or faster only moves the peak. Only
current that flows in the loads but not in the pair (it takes R times that current off the peak)
or a smaller IN shift lowers it, and CM holds the sinks off there (above).

| attempt | VGA pair VCE | run |
|---|---|---|
| 2.5 kohm rppd from each VGA output to gnd (0.7 mA in the loads at VCC 1.85 V) | 1.603 V | scratch case, d9b351c with this change, not kept |

That current would cost 3 % of the gain in operation and still leaves the pair over 1.6 V, so
it was not kept. Not mended: the pair stays at 1.654 V (ss_cold, vcc_alone_vcco_0, 100 us) in
the VCC-first order.

## References: the ib pin rises with VCC

Cause: early in a VCC ramp BIAS's copies pull the ib pin up to VCC, because nothing draws
their current yet. Q0 conducts only when the beta helper XMH lifts nb to one VBE, so ib must
reach Vth of the sg13_hv NMOS plus VBE (1.72 V at ss_cold). The 7 kohm collector resistor drops
nothing while Q0 carries a few uA, so Q0's collector followed ib. The peak, 1.665 V, came at VCC
1.74 V with 4.8 uA in Q0 (ss_cold, 1 us and 100 us ramps alike).

Fix: an sg13_hv NMOS diode (XMD, 20/0.45 um, twice the helper's width) replaces the 7 kohm in each
reference. Its drop grows with Q0's current from a few hundred mV, so the collector stays near ib
less a VGS from the first uA on. In operation Q0's VCE is VBE plus the helper's VGS less the
diode's, 0.78 V (ff_hot) to 0.86 V (ss_cold) against 1.1 to 1.2 V before. The 100 uA into Q0 is
set by BIAS whatever the collector drop, so the tails' and sinks' currents moved by under 0.1 %
(VCC current 39.78 mA against 39.77 mA at ss_cold).

| device | before | after | run |
|---|---|---|---|
| VGA XQ0 VCE | 1.665 V (ss_cold) | 0.858 V (ss_cold) | rail_ramp |
| BUF XQ0 VCE | 1.665 V (ss_cold) | 0.859 V (ss_cold) | rail_ramp |
| XMD VDS, VGS (both) | (new) | 1.094 V (ss_cold) | rail_ramp |

## DCOC first stage and BIAS inverter with VCCO down

Cause: with VCCO at 0 V the DCOC followers are off and MN1/2's gates fall to 0 V, while the
10 kohm loads pull the drains to VCC. BIAS's ib_out inverter XMGI has its gate on 0.298 VCCO
(0 V) and its drain on the 330 kohm pull-up. Each holds the whole VCC rail as VDS and VGD.

Fix: a p+/nwell diode (dpantenna, smallest size) from each of MN1/2's drains to its gate lifts
the gate until the pair conducts, so the drains sit near VCC - 1 V. In operation the drains sit
0.29 V (ff_hot) to 0.33 V (ss_cold) under the gates with VCCO at 4.75 V, and more with VCCO at
5.25 V, so the diodes stay reverse biased. XMGI gets a cascode (XMGC, the same 2/1 um) whose
gate sits on 0.8 VCC from a 120 and 480 kohm rhigh divider. In operation XMGC holds that gate
voltage as VGD, under the card's 3.0 V. It is now the largest VGD in the vce bench with VCCO at
5.25 V: hv_vds reads 2.676 V at ff_hot and 2.473 V at ss_cold, against 2.392 V and 2.280 V
before (e69c973 and the CI run of 2be6025, OUT extracted). Three other gates were tried:

| XMGC's gate | result | run |
|---|---|---|
| pr (VCC - 1.3 to 1.6 V) | the VCC ramp with VCCO up stopped at 21.8 us, VCC 1.1 V (timestep too small) | scratch case vcc_alone_vcco_up, 1 us, ff_hot, on 2be6025 with this change |
| VCC | XMGI 2.85 V with VCCO down, but XMGC's VGD is the whole rail with the switch on: hv_vds 3.376 V | vce, ff_hot, VCCO 5.25 V, 4b7d3f1, OUT extracted |
| 0.6 VCC | three cases with VCCO up while VCC ramps stopped at VCC 0.95 to 1.2 V (timestep too small) | rail_ramp, tt, a614185 |
| 0.8 VCC | every case ran | rail_ramp, tt, ff_hot and ss_cold, e69c973 |

A cascode gate that comes up later than VCC keeps ib_out off early in the VCC ramp and then
switches it on in one step, which is the edge ngspice did not pass.

| device | before | after | run |
|---|---|---|---|
| MN1/2 VDS | 3.465 V | 1.857 V (ff_hot) | rail_ramp |
| MN1/2 VGD | 3.465 V | 1.588 V (ss_cold) | rail_ramp |
| XMGI VDS | 3.465 V | 2.266 V (ff_hot) | rail_ramp |
| XMGI VGD | 3.465 V | 2.213 V (ff_hot) | rail_ramp |
| XMGC VDS | (new) | 1.596 V (ss_cold) | rail_ramp |
| XMGC VGD | (new) | 2.664 V (ff_hot) | rail_ramp |

## BIAS switch with VCCO down

Cause: with VCCO at 0 V and VCC up the switch XMPSW is off with its gate (gpsw) at VCC, and
XMP4 pulls its source po to VCC. OUT draws nothing, so ib_out sits at 0 V (4 mV at ss_cold).
XMPSW alone held the rail, 3.131 V as VDS and VGD at ss_cold, over the card's 3.0 V.

Fix: a PMOS cascode XMPC, the switch's size, between the switch and ib_out, with its gate on
0.2 VCC from a tap of the 600 kohm divider that already sets gc. With VCCO down the node
between them (psw) stops near 0.2 VCC plus XMPC's Vth, so each holds part of the rail. In
operation psw sits at 0.2 VCC plus XMPC's VSG, which lifts po from 1.99 to 2.21 V at ss_cold.
OUT's VCCO current fell by 0.1 % (101.52 against 101.61 mA at ss_cold, 104.44 against 104.52 mA
at tt, rail_ramp) and by 0.14 % at ss_hot (101.48 against 101.62 mA, scratch case).

| XMPC's gate | po in operation (ss_cold) | OUT's VCCO current (ss_cold) | run |
|---|---|---|---|
| (no cascode) | 1.99 V | 101.61 mA | scratch case, b1ed8b4 |
| 0.3 VCC | 2.41 V | 101.32 mA | scratch case, b1ed8b4 with this change |
| 0.2 VCC | 2.21 V | 101.52 mA | scratch case, d9b351c cells |

| device | before | after | run |
|---|---|---|---|
| XMPSW VDS | 3.131 V (ss_cold) | 2.030 V (ff_hot) | rail_ramp |
| XMPSW VGD | 3.131 V (ss_cold) | 2.112 V (ss_cold) | rail_ramp |
| XMPC VDS | (new) | 1.372 V (tt) | rail_ramp |
| XMPC VGD | (new) | 1.357 V (ss_cold) | rail_ramp |

XMPSW's VGD now comes from operation (gate at 0 V, psw at 2.1 V), not from the ramp. With the
changes of this note, OUT's helper XQH reads 1.640 V in the VCC-first order (ss_cold, 1 us
ramps) against 1.677 V before, still over the card. XQH is OUT's, and why it moved was not
looked into here.

## Two VCCO-first cases stop at ff_hot

With these changes, ngspice stops at ff_hot in vcc_alone_vcco_up and vcco_then_vcc with 100 us
ramps (timestep too small, at VCC 0.71 V). There VCCO is up and OUT's reference turns on through
its VCC-down clamp: on b1ed8b4, ib_out rises from 0.6 to 0.92 V in 11 ns as the clamp lets go
of ecm, and ngspice passes that edge. With only the references changed, every node voltage just
before the edge matches b1ed8b4 within 1 mV except Q0's collectors, so the stop is ngspice's and
not a new state of the circuit. Each of these variants stopped in at least one of the two cases
(scratch cases at ff_hot): XMD at 10 um, a 480 kohm rhigh beside XMD, 0.29 pF on ib_out, and the
new VGA with the old BUF. The VCC-first order does not pass through that edge. Its cases and
every other case ran at all three corners.

With OUT's helper divider (RHT, doc/notes/out-helper-vcco-ramp.md) merged as well, both cases run
through at ff_hot: make rail-ramp at tt, ff_hot and ss_cold on 73ba4d2 (doc/rail_ramp.md)
lists no stopped case.

## Operating rows after the reference diodes and the switch cascode

Each row below was run once with `signoff sim signoff/houmz.toml BENCH --corner C --samples 0`
(front end schematic, OUT extracted) on d9b351c, and on b1ed8b4 where a figure stands in the
before column. Every row is still met.

| row | bench, corner | b1ed8b4 | d9b351c |
|---|---|---|---|
| rlm | pam4, ff_hot | | 0.9268 |
| main_all (eye_ratio) | pam4, ff_hot | | 0.867 |
| gain_1g | ac, ss_hot | 20.60 dB | 20.60 dB |
| bw_3db | ac, ss_hot | 17.02 GHz | 17.02 GHz |
| vce_peak | vce, ff_hot, VCCO 5.25 V | | 1.433 V |
| vce_other | vce, ff_hot, VCCO 5.25 V | | 1.498 V |
| hv_vds | vce, ff_hot, VCCO 5.25 V | | 2.676 V (XMGC's VGD) |
| vce_min_out | vce, ss_hot, VCCO 4.75 V | | 0.546 V |
| loop_pm | loop, ss_cold | 84.03 deg | 84.03 deg |
| cm_pm | loop, ss_cold | 95.42 deg | 95.53 deg |
| power | power, tt | 682.2 mW | 681.9 mW |
