# OUT: the tails' reference picked up the auxiliary emitters' swing

## What was seen

With the compact layout in place (houmz_out extracted, schematic of aae523a), the sign-off
run's clean spec pass gave vce_peak 1.598 V at ff_hot and 1.588 V at ff_cold (VCCO 5.25 V),
both on the beta helper XQH, and rlm 0.915 at ff_hot. The same vce bench on the schematic
(`--schematic`) gave 1.413 V, with XQH flat at 1.386 V. Extracted, XQH's VCE swung from 1.19
to 1.60 V with the pattern: the reference's emitter er moved 0.15 to 0.24 V and its collector
cr 1.02 to 1.36 V, so tb and every tail's current followed the signal.

## Cause

In the bottom row the track of er (the reference's emitter, about 2 kohm to ground through
RRS and RR) ran 140 um alongside the track of eyb, and er2 alongside exb, at the lane pitch:
12 fF and 6 fF from nodes that carry the input swing, on one side only. A copy of the
extracted netlist without those two capacitors gave er 0.181 to 0.192 V and XQH flat again.

## Fix

layout/houmz_out.py packs the bottom row's tracks in three groups: the auxiliary emitters
(exa, exb, eya, eyb), then b3m and b2m (held at AC ground by their 0.6 pF), then a 3 um gap,
then the rest. er's largest couplings are now to tb (16 fF, a low-impedance node), er2 and
ground. vce at ff_hot with the fix: vce_peak 1.409 V (XQH steady), vce_min_out 0.483 V.
