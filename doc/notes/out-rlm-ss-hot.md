# RLM at ss_hot

## What was seen

The pam4 bench gave rlm 0.919 at ss_hot (CI run of 9702a55, schematic) against the row's 0.92,
with the bottom devices settling at 0.42 V on low symbols at VCCO 4.75 V.

## Attempts

Every figure below is the pam4 bench at ss_hot (schematic, nominal sample), one change at a time
on the design of the row above it unless stated.

| design | rlm | eye_ratio |
|---|---|---|
| stack split and C_D set over the corners, tails' current flat over temperature (d7e0fa3) | 0.928 | 0.843 |
| tails at 70 mV of degeneration, t3 21 ohm (9f23d53) | 0.929 | 0.843 |
| 9f23d53 with XRE 6.3 ohm (more OUT gain, so the front end swings less) | 0.929 | 0.834 |
| 9f23d53 with the tails' current 5 % higher (XRR 4.5 um) | 0.930 | 0.839 |
| 9f23d53 with L2 150 pH | 0.931 | 0.845 |
| 9f23d53 with L2 100 pH (kept, 210a9b3) | 0.931 | 0.843 |
| 9f23d53 with L2 50 pH | 0.932 | 0.834 |

OUT alone (benches/blocks/out_pam4.sp, 15 ohm sources, PRBS7 at 2.0 Vppd) at 9f23d53 gives rlm
0.968 at ss_hot, 0.978 at ss_hot with VCCO 5.25 V and 0.980 at tt. XRE at 10.2 ohm raises OUT's
own figure to 0.973 but costs 1.7 dB of gain (out_dc, ss_hot), which the front end would have to supply.

## Cause

OUT's own compression at ss_hot is about 3 %, of which about 1 % comes from the low rail; the
rest of the whole driver's 7 % is in the front end and in the pattern's inter-symbol
interference, which this bench's level means keep. The stack's split was the part that OUT could
mend, and it is mended.

## Fix

L2 at 100 pH: the back-terminations' coils peak the outputs less and the outer levels overshoot
less (vce bench, ff_hot, VCCO 5.25 V: the smallest OUT VCE is 0.49 V against 0.38 V with
200 pH). The row is met at 0.931 with 0.001 of margin at ss_hot. More margin has to come from
the front end.
