# DCOC: gate over its rating with VCC down

Symptom: one operating point with VCC at 0 V and VCCO at 5.0 V (tt), followers sunk by sg13_hv
NMOS mirrors: the follower emitters rose to 3.45 V (sp less a leakage VBE), so the first
stage's gate sat 3.45 V above its drain (rating 3.3 V), and the followers sat at VCE 1.55 V
with no current.

Cause: the sinks took their bias from VCC, so the followers carried no current without it.

Fix: rppd sinks (27.4 kohm, the collector rppd's material): the followers run from VCCO alone
and VCE = VCCO - 1.42 Ve stays 0.71-1.45 V at every corner with VCCO 4.75 and 5.25 V
(dcoc_loop). dcoc_rails, VCC at 0 V: first-stage VGD 2.33-3.11 V over the five corners,
3.20 V at ff_hot with VCCO 5.25 V.
