# BIAS: outputs 7 % low at ss_hot

Symptom: bias_out, ss_hot, first cut: 92.7 uA out of each ib pin (ib_out 92.2 uA); from a 0.8 V
to a 2.2 V pin, ib_in fell a further 7.9 % and ib_out 13 %.

Cause: 20/4 um sg13_hv devices (W/L 5) ran deep in strong inversion: the PMOS reference's VSG
was 2.15 V at ss_hot, which left its drain at 0.68 V and the NMOS copy of iref in triode
(VDS 0.37 V against a 0.57 V knee).

Fix: PMOS 80/2 um, NMOS 40/2 um (same 0.3 V rppd degeneration). bias_out: 100.1-101.0 uA over
the five corners; from 0.8 to 2.2 V on the pin the current falls 0.29 % at most.
