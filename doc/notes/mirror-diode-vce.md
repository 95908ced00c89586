# Reference diode at VCE 1.8 V behind the beta helper

Symptom: fe_ac, tt: the Nx=1 reference diode Q0 of houmz_in, houmz_vga and houmz_buf sat at
VCE = 1.77-1.80 V, over the card's 1.6 V.

Cause: with an sg13_hv NMOS beta helper (gate on ib, source on the mirror bases), Q0's
collector sits at the ib pin, VBE + helper VGS above its emitter.

Fix: a 7 kohm rppd between the ib pin and Q0's collector drops 0.7 V of ib; the helper's gate
stays on the ib pin. Q0's VCE is now 1.08-1.11 V at tt and 0.99-1.19 V over the five
corners (fe_ac).

Later change: in the VGA and BUF the 7 kohm gave way to an sg13_hv NMOS diode, because the
collector followed ib to 1.665 V early in a VCC ramp, before Q0 conducts. Q0's VCE in operation
is now 0.78 to 0.86 V (doc/notes/front-end-rail-ramp.md).
