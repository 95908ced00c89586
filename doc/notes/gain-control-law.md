# Gain control flat over two thirds of its range

Symptom: the ac bench at tt with vgc stepped gave 9.96 dB from vgc = 0 to 2.0 V and 22.6 dB at
3.3 V, up to 20 dB/V over the last 1.2 V, with 2.8-3.4 dB of peaking below 2.2 V.

Cause: the triode NMOS's gate was vgc itself, while its source sits at the VGA's emitters
(VCC - 2 VBE - shift, about 1.3 V at tt) and its threshold with that body bias is near 0.95 V.
It conducted only above vgc = 2.1 V.

Fix: each gate is a rhigh divider between VCC and vgc, so vgc = 0 puts the gate near the
threshold and vgc = VCC puts it at VCC. The degeneration is two sg13_hv NMOS with staggered
ranges: MA (50 um, 0.36 of the control) conducts from about vgc = VCC / 8 and MB (40 um, 0.62
of the control) from about VCC / 2, so the conductance rises faster towards the top and the gain
follows the control nearly linearly in dB. The peaking switch moved to MB's gate, so the
switched zero stays out in the lower half.

The law (benches/blocks/fe_law.sp, whole driver with OUT's schematic, S21dd at 1 GHz in dB
and peaking in dB):

| vgc / VCC | tt gain | tt peak | ss_hot gain | ss_hot peak | ff_cold gain | ff_cold peak |
|---|---|---|---|---|---|---|
| 0 | 9.85 | 3.10 | 9.27 | 0.96 | 10.43 | 6.03 |
| 1/8 | 11.06 | 2.94 | 10.06 | 0.92 | 12.68 | 5.09 |
| 2/8 | 13.29 | 2.00 | 11.75 | 0.46 | 15.05 | 4.00 |
| 3/8 | 15.24 | 1.34 | 13.40 | 0.12 | 16.89 | 3.32 |
| 4/8 | 17.20 | 1.09 | 15.18 | 0.12 | 18.97 | 3.09 |
| 5/8 | 19.25 | 0.97 | 17.09 | 0.27 | 20.84 | 2.80 |
| 6/8 | 20.71 | 0.80 | 18.55 | 0.20 | 22.10 | 2.56 |
| 7/8 | 21.68 | 0.63 | 19.57 | 0.11 | 22.94 | 2.38 |
| 1 | 22.36 | 0.50 | 20.31 | 0.08 | 23.53 | 2.23 |

With 0.30 of the control on MA, MA sat in weak inversion at vgc = 0, where it expands large
swings: pam4_lo at ss_hot gave rlm 0.903 (limit 0.92). MA now takes 0.36, which leaves it 0.2 V
or more under its threshold at vgc = 0 except at ff_hot, and gives the law a short toe in its
first eighth (0.27 dB at ss_cold).

Still open:
- The dividers follow VCC and not the emitters, so the lowest gain moves with the corner. IN's
  tracking shift lowers the emitters by 0.47 V at ff_hot, where MA still conducts a little at
  vgc = 0: the range is 10.2 dB there against 11.0-13.1 dB at the other corners.
- The peaking at vgc = 0 comes from the emitters' capacitance against the 180 ohm. Runs at tt
  with one device removed each (fe_law, vgc = 0, 3.32 dB with all): the switched 75 fF 2.86 dB,
  MB 2.36 dB, MA 2.02 dB. Smaller MOS (110 to 90 um) and MB's gate on the switch brought it
  from 3.8 to 2.7 dB at tt (3.1 dB with the final dividers); ff_cold keeps 6.0 dB. The bound
  is 6.1 dB of peaking over the control range at every corner (fe_law, highest at ff_cold and
  vgc = 0), and 2.3 dB at vgc = VCC.
