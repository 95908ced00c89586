# DCOC: loop gain 8.5 against 20-40 in the first cut

Symptom: dcoc_loop, tt, first cut: loop gain 8.5 at 13 V/V (1.97 at 3 V/V), unity gain 0.13 MHz.

Cause: the first stage's 80/2 um sg13_hv pair ran in strong inversion (gm 0.79 mS at 100 uA),
into 8 kohm loads (gain 6.3), and the output pair's 300 ohm degeneration cut its 2.2 mS to 1.3 mS.

Fix: first stage 160/1 um (gm 1.42 mS) into 10 kohm; output pair 40/0.5 um with 60 ohm a side.
dcoc_loop: loop gain 30.0 at tt, 24.2-33.2 over the five corners (20.6 at ss_hot with VCCO
5.25 V); unity gain 0.46 MHz at tt, 0.69 MHz at most; phase margin 88.4 deg or more.
