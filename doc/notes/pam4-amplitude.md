# pam4: one amplitude correction missed the 2 % swing check

Symptom: pam4 with one correction (first amplitude from the 100 MHz gain, one PRBS7 run, the
final run scaled by target/swing): at tt, mismatch sample 3, the 2.0 Vppd run came out at
1.959 Vppd (first run 1.892 Vppd at a sampling delay of 65.85 ps, final run at 66.96 ps); at
ss_hot and ff_hot the 2.4 Vppd runs came out at 2.34-2.35 and 2.32 Vppd. The post script then
printed no figure, as it should.

Cause: the swing is taken at the best-eye sampling phase, which moved by about 1 ps between the
two runs, and the driver compresses at the hot corners with VCCO at 4.75 V, so one linear
correction does not land within 2 %.

Fix: the deck corrects from every run until one is within 1 % of its target, three runs a swing
at most (a count, not a time); the last run is the one judged. A swing still off after three
runs prints no figure.

Later: once OUT's beta helper was kept off saturation (doc/notes/out-helper-saturation.md), the
ff_hot runs reached 2.387 Vppd and 1.986 Vppd within the three runs, and main_all was met there
(eye_ratio 0.843, CI run of eb37e46).
