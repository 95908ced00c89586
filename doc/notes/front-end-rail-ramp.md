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

## References: the ib pin rises with VCC

Cause: the VGA's and BUF's references (XQ0) see the ib pin at VCC until the beta helper XMH
conducts, which needs Vth of the sg13_hv NMOS plus one VBE, 1.66 V at ss_cold. Not mended:
they are not in this change's items, and the VGA's reference lies outside its pair.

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

The BIAS switch XMPSW still holds 3.05 V (ff_hot) to 3.13 V (ss_cold) as VDS and VGD with VCCO
down, over the card's 3.0 V and under the 3.3 V rating.
