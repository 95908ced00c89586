# VCE over 1.6 V at ss_cold and ff_hot

Symptoms (fe_ac, 2 GHz sine at +-0.14 V on each VGA collector):
- VGA pair 1.633 V at ss_cold with a 0.25 V level shift in houmz_in (VCE = 0.70 + 4 VBE -
  VCC + V_shift: highest at low VCC, cold).
- houmz_in sinks 1.63 V at rest, 1.68 V with the swing at ff_hot (op/on at 2.48 V) with a
  200 ohm collector rppd.
- houmz_cm's mirror Q1 at 0.456 V at ss_hot with a 3 kohm collector rppd.

Fixes: level shift 0.20 V (67 ohm); sink collector rppd 260 ohm; CM collector rppd 1 kohm.
fe_ac over the five corners: every HBT of IN, VGA, BUF and CM within 0.53-1.59 V (lowest
the VGA pair at ff_hot, highest the VGA pair at ss_cold and the BUF follower at ff_hot).

Left for DCOC: its common-mode current into op/on flows in the level shift too (+67 mV a mA),
which raises the VGA pair's VCE at ss_cold from 1.59 V; DCOC's quiescent common-mode sink
should stay small, or the shift be cut to match.
