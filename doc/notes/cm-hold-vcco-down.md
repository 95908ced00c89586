# CM: BUF's sinks over the card with VCC up and VCCO down

Symptom: make rail-ramp on 95efe3f. In the recommended order (VCC first), BUF's sinks XQ3 and
XQ4 reached 1.893 V VCE at ff_hot (vcc_alone_vcco_0_1u), 1.724 V at tt and 1.542 V at
ss_cold, against the card's 1.6 V. The record on the earlier bias had 1.654 V at most in this
order.

Cause: with VCCO down, CM's MOFF held cm at 0 V. That turned the VGA's collector sinks off, so
the VGA's outputs rose to VCC less the pair's drop. BUF followed them, and its outputs and sink
collectors went up by about 0.5 V. In operation cm settles at 0.21 to 0.44 VCC over the crossed
grid (0.33 VCC at tt), from operating points of the loop deck.

Fix (cells/houmz_cm.spice): MOFF (now 10/1 um) ties cm to a 0.3 VCC divider (rhigh, 50 uA), not
to ground. fe_cm at tt with VCCO at 0 V gives cm at 1.03 V; with VCCO up it gives 90.2 degrees,
as before. In operation MOFF's gate is at 0 V, so MOFF is off.

Result (make rail-ramp on 22c1e0e: tt, ff_hot and ss_cold, schematic): in the VCC-first order
BUF's sinks reach 1.552 V at most (ff_hot), under the card's 1.6 V. The order's worst HBT is now
OUT's reference QR, 1.767 V at ss_cold while VCCO ramps over 100 us with VCC up
(out-reference-vcco-ramp.md), followed by the VGA pair at 1.654 V (ss_cold). The whole record
is doc/rail_ramp.md.
