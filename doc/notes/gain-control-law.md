# Gain control flat over two thirds of its range

Symptom: the ac bench at tt with vgc stepped gave 9.96 dB from vgc = 0 to 2.0 V and 22.6 dB at
3.3 V, up to 20 dB/V over the last 1.2 V, with 2.8-3.4 dB of peaking below 2.2 V.

Cause: the triode NMOS's gate was vgc itself, while its source sits at the VGA's emitters
(VCC - 2 VBE - shift, about 1.3 V at tt) and its threshold with that body bias is near 0.95 V.
It conducted only above vgc = 2.1 V.

Fix: each gate is a rhigh divider between VCC and vgc, so vgc = 0 puts the gate near the
threshold and vgc = VCC puts it at VCC. The degeneration is two sg13_hv NMOS with staggered
ranges: MA (50 um, 0.30 of the control) conducts from vgc = 0 and MB (40 um, 0.58 of the
control) from about VCC / 2, so the conductance rises faster towards the top and the gain
follows the control nearly linearly in dB. The peaking switch moved to MB's gate, so the
switched zero stays out in the lower half.

The law (benches/blocks/fe_law.sp, whole driver with OUT's schematic, S21dd at 1 GHz in dB
and peaking in dB, the design of the commit that adds this note):

| vgc / VCC | tt gain | tt peak | ss_hot gain | ss_hot peak | ff_cold gain | ff_cold peak |
|---|---|---|---|---|---|---|
| 0 | 11.77 | 2.67 | 10.57 | 0.81 | 13.48 | 4.71 |
| 1/8 | 13.63 | 1.90 | 12.03 | 0.41 | 15.37 | 3.90 |
| 2/8 | 15.23 | 1.37 | 13.39 | 0.13 | 16.86 | 3.34 |
| 3/8 | 16.53 | 1.04 | 14.57 | 0.07 | 18.15 | 3.06 |
| 4/8 | 18.21 | 0.97 | 16.14 | 0.16 | 19.87 | 2.95 |
| 5/8 | 19.79 | 0.95 | 17.64 | 0.33 | 21.30 | 2.78 |
| 6/8 | 20.95 | 0.86 | 18.81 | 0.31 | 22.31 | 2.63 |
| 7/8 | 21.77 | 0.75 | 19.67 | 0.23 | 23.02 | 2.49 |
| 1 | 22.36 | 0.64 | 20.32 | 0.16 | 23.53 | 2.25 |

Still open:
- The dividers follow VCC and not the emitters, so the lowest gain moves with the corner. IN's
  tracking shift lowers the emitters by 0.47 V at ff_hot, where MA is already well on at
  vgc = 0: the range is 7.8 dB there against 9.7-11.9 dB at the other corners.
- The peaking at vgc = 0 comes from the emitters' capacitance against the 180 ohm. Runs at tt
  with one device removed each (fe_law, vgc = 0, 3.32 dB with all): the switched 75 fF 2.86 dB,
  MB 2.36 dB, MA 2.02 dB. Smaller MOS (110 to 90 um) and MB's gate on the switch brought it
  from 3.8 to 2.7 dB at tt; ff_cold keeps 4.7 dB. With the bound stated here, the peaking is
  at most 4.8 dB over the control range at every corner (fe_law).
