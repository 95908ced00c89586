# CM loop: ecm off target at the res and fast corners

Symptom 1: fe_ac, ss_hot: ecm = 0.755 V. The reference was ib x 7 kohm rppd; with the bench's
ideal 100 uA it follows the rppd corner (+-10 %, 0.63-0.77 V).
Fix 1: vref from VCC by a ratio of two rppd of the same width (0.2121 x VCC): 0.665-0.735 V
over the rails, independent of the rppd corner.

Symptom 2: fe_ac, ff_hot: ecm = 0.756 V against a 0.735 V reference with cm at 1.51 V
(120 um sink NMOS); with 200 um sinks 0.748 V, and 0.643 V at ss_cold against 0.665 V.
fe_cm, tt: DC return ratio 25 dB, unity gain 0.79 MHz.
Cause 2: the 120 um sink NMOS needed cm near the OTA's output limit (the input PMOS's drain
near its gate plus |Vth|) at ff_hot; the 2u/2u NMOS mirror gave little output resistance.
Fix 2: sink NMOS 200 um (cm 1.31 V at ff_hot), mirror 4u/8u, cm capacitor 2.4 pF.
fe_cm: DC return 36.9 dB at tt (23.6 dB at ss_cold, where the sinks run near zero);
ecm 0.656-0.737 V over the five corners; unity gain 0.11-0.67 MHz; phase margin 89-94 deg.
