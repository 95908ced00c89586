# OUT: the whole VCCO tolerance on the bottom device

Symptom: vce at tt with VCCO 5.25 V, first cut: the bottom devices (XQ1A/B) peaked at
1.45-1.51 V while the middle and top ones stayed under 1.19 V; out_dc, tt: the bottom device's
VCE at rest moved 0.5 V from VCCO 4.75 to 5.25 V (0.23 V left at the low instant of the swing at
4.75 V: saturation), the other two not at all.

Cause: both taps (t2, t3) hung from VCCO through resistors carrying fixed currents (the
auxiliary pairs' DC), so they moved one for one with VCCO, and with them the middle and top
bases; the bottom emitters are held at 0.70 V by the CM loop, so the bottom device took all of
it. A resistive ladder proportional to VCCO would need about 44 mA to stay stiff under the
auxiliary loads.

Fix: t2 is a follower (QF2, collector on t3) whose base sits half-way between VCCO and a
three-VBE reference (QD1-QD3) through two equal 3.3 kohm rppd (0.4 mA): VCCO now splits between
the bottom and middle devices. out_dc, tt, at rest (with the helper fix below): bottom
0.76 / 0.89 / 1.02 V, middle 0.80 / 0.92 / 1.03 V, top 0.92 V at VCCO 4.75 / 5.0 / 5.25 V. The
top device stays put, as t3 and the outputs both follow VCCO.
