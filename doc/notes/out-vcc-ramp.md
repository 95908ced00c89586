# OUT while VCC ramps with VCCO up

Symptom: rail_ramp (whole driver, schematic, commit f35fe08), VCC ramped with VCCO already up:
OUT's bottom pair and auxiliary inputs reach VCE 2.05 to 2.07 V at tt, 2.03 V at ff_hot and
2.04 V at ss_cold (cases vcc_alone_vcco_up and vcco_then_vcc, both ramp times), against the
card's 1.6 V. Q2 reaches 1.62 V at tt.

Cause: a scratch run of the same deck (tt, 100 us ramp, waveforms under build/) shows two steps.
While VCC is low the front end holds OUT's bases at VCC less one VBE (0.86 V at VCC 1.46 V,
below the 1.36 V they float to with VCC at 0 V), and the bottom emitters follow at 0.21 V, while
the VCCO-fed ladder holds the bottom collectors at 2.26 V: VCE 2.05 V at VCC 1.46 V. From VCC
1.8 V on, BIAS delivers ib_out and the tails draw 5 to 40 mA through bases that are still low,
so VCE is 1.88 V at VCC 1.84 V and falls under 1.6 V only near VCC 2.3 V.

## With the VCC-down clamp

The clamp of doc/notes/out-vcc-down.md removes the first step: while ib is at 0 V it holds ecm
near 1.1 V, so the bases at VCC less one VBE leave the bottom pair off. It lets go as ib rises,
and the tails then pull the bottom emitters down through bases that are still low, as before.
In a scratch deck of the whole driver (schematic, tt, cells of fb9a881, VCC ramped over 100 us
with VCCO up) kcl fell from 2.5 to 0.7 V between VCC 0.8 and 1.4 V, while the tails started.
At VCC 1.5 V the tails held the bottom emitters at 0.2 V with the bases at 0.87 V, and the bottom
pair reached 2.04 V.

make rail-ramp (tt, ff_hot and ss_cold, commit fb9a881, doc/rail_ramp.md), worst over every
case, before (f35fe08) and after:

| device | tt | ff_hot | ss_cold |
|---|---|---|---|
| Q1 | 2.070 / 2.066 V | 2.029 / 2.018 V | 2.040 / 1.867 V |
| QX1, QY1 | 2.072 / 2.067 V | 2.031 / 2.021 V | 2.041 / 1.869 V |
| Q2 | 1.622 / 1.607 V | 1.570 / 1.531 V | 1.512 / 1.503 V |
| QY2 | 1.472 / 1.641 V | 1.424 / 1.489 V | 1.371 / 1.525 V |
| QH | 2.923 / 2.923 V | 2.768 / 2.768 V | 2.805 / 2.805 V |

Every worst value of Q1, QX1 and QY1 now comes from the second step (vcco_then_vcc_100u at tt,
vcc_alone_vcco_up_100u at ff_hot and ss_cold). QY2 is worse than before, at 1.641 V in
vcc_alone_vcco_up_1u at tt. With VCC at 0 V the clamp turns QY1 off, so ya2 floats up to about
b3m - 0.35 V instead of following the aux current. When VCC then rises in 1 us, QY1 pulls ya1 down
before QY3 brings ya2 down. The 100 us ramps at tt stay at 1.53 V. A 38 kohm rhigh from ya2
(and yb2) to ground, like the c2 pull-downs, holds ya2 one VBE under b3m with VCC down. It was
tried in the scratch deck only (tt, VCCO 5.0 V): QY2 fell to 1.44 V in the 1 us VCC ramp and to
1.24 V with VCC at 0 V. It is not in the design, and no row was run with it.

## Fixes not made

- BIAS should hold ib_out off until VCC is near its value (for example a second gate on VCC in
  the ib_out switch), so that the tails start only once the front end lifts OUT's bases. The
  clamp can't do this from inside OUT, because 0.2 mA into ecm can't hold the bottom emitters
  against the tails.
- QY2: the ya2 and yb2 pull-downs above, drawn in the auxiliary columns, with the rows run again.
- QH: see doc/notes/out-vcc-down.md.
