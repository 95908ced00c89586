# OUT: the tails' beta helper close to saturation at the slow corners

Symptom: vce bench, VCCO 5.25 V (CI run of 41cb99c): OUT's beta helper XQH at 0.45 V VCE at
ss_hot and 0.62 V at ss_cold; out_dc at ss_cold with VCCO 4.75 V: 0.40 V. At tt the tails
carried 30.4 mA (out_dc).

Cause: the helper's collector hangs from t2 through 1.5 kohm, and its current (the 2 kohm
pull-down plus the tails' base current, which grows as beta falls at the slow corners) dropped
up to 1.2 V there.

Fix: 1 kohm. out_dc: the helper's VCE is 0.63-1.33 V over tt, ss_hot, ss_cold and ff_cold with
VCCO from 4.75 to 5.25 V; the tails carry 31.6 mA at tt (out_dc), so the helper had been
holding them back by about 4 %.
The driver's whole run (CI, eb37e46) then reached 2.4 Vppd at ff_hot, where it had stopped at
2.351 Vppd: main_all was met at five corners (eye_ratio 0.823 at ss_hot, the lowest).
