# RLM at ff_hot

## What was seen

The sign-off run of 2be6025 (front end schematic, OUT extracted) gave rlm 0.91995 at ff_hot
against the row's 0.92, at exactly 2.0 Vppd. At every corner the negative inner level sat
further out than the positive one (ES1 above ES2 by 0.003 to 0.008), and at ff_hot that cost
about 0.008 of RLM on top of the compression.

## Where it comes from

The figures below are one PRBS7 PAM4 run of the whole driver at ff_hot with the stages'
differential nodes saved (front end and OUT schematic, fixed amplitude near 2.0 Vppd), each
node's levels taken the way houmz_meas takes the output's.

| node | ES1 | ES2 | rlm |
|---|---|---|---|
| pads | 0.3333 | 0.3333 | 1.000 |
| IN output (op, on) | 0.3352 | 0.3315 | 0.994 |
| VGA output | 0.3370 | 0.3337 | 0.989 |
| BUF output | 0.3370 | 0.3335 | 0.989 |
| driver output (line end) | 0.3550 | 0.3513 | 0.935 |

- The asymmetry starts in IN. Run again with the pattern inverted and the output negated, it
  stays the same, so it belongs to the pattern through a memory of the circuit, not to an
  even-order term of the circuit.
- Self-heating is not the memory: with selft=0 on every front-end HBT the figures do not
  move. With selft=0 in OUT, rlm falls to 0.924, because the hot bottom device's lower VBE
  partly cancels its compression.
- An AC run of op/ep at ff_hot gives 0.958 at 10 MHz, 0.905 at 300 MHz and 0.94 at 9 GHz. IN's
  level shift (150 ohm with a 2 pF bypass, corner 530 MHz) feeds a load that changes with
  frequency, mainly DCOC's 2 kohm outputs once their drains' capacitance shorts. That step sits
  inside the PAM4 spectrum, so each level's mean follows the pattern's recent symbols over more
  symbols than the rlm_fit terms cover.
- OUT's own compression is the larger part: a DC sweep of OUT alone gives a static RLM of 0.950
  at ff_hot against 0.973 at tt. The bottom pair's side currents reach 66 and 16 mA at 2.0 Vppd,
  and the VBE difference takes 37 % of its input at 95 C.

## Attempts

Every figure is `signoff sim` of the pam4 bench at ff_hot (front end schematic, OUT extracted,
nominal sample) on 2be6025 with one change.

| change | rlm | eye_ratio |
|---|---|---|
| none (the sign-off run) | 0.91995 | 0.864 |
| 1. DCOC's output resistors 2 to 8 kohm (less HF load on op) | 0.9233 | 0.872 |
| 2. IN's bypass 2 to 10 pF | 0.9220 | 0.858 |
| 3. IN's bypass 2 to 20 pF (corner 53 MHz) | 0.9279 | 0.872 |
| 3 with 1 | 0.9276 | 0.872 |
| 3 with the bottom plate on the emitter and 100 fF of estimated plate capacitance (kept) | 0.9303 | 0.873 |

The 8 kohm outputs would cut the offset loop's correction range by four, and they add nothing
once the bypass is 20 pF, so they were not kept. With the kept change, pam4 at ss_hot reads rlm
0.957 (0.942 before) and pam4_lo at ff_hot 0.931 (0.934 before). ac at ss_hot reads gain_1g
20.59 dB and bw_3db 18.3 GHz (19.97 dB and 19.3 GHz before), because the 1 GHz gain is no longer
read on the bypass's slope. loop at ss_cold reads loop_pm 84.1 deg (84.7 before).

## Fix

IN's level-shift bypass is 20 pF a side (cap_cmim 114 x 114 um), a decade under the PAM4
spectrum's first lines. More margin is available in OUT: a schematic trial with the bottom pair
at 40 stripes a side (four Nx=10 units, the auxiliary resistors scaled to keep the upper bases'
swing) raised the whole driver's rlm at ff_hot from 0.935 to 0.941 on the schematic and OUT's
static RLM from 0.950 to 0.956, with 0.7 dB more gain. It needs the layout redrawn and the
vce rows run again, and it is not in the design.

## With the later changes

IN's bypass and the VGA's Nx=10 collector-sink cascodes together left bw_3db at 16.03 GHz at
ss_hot (ac, signoff sim, front end schematic, OUT extracted). The cascodes went back to Nx=8
(115.5 C at ff_hot) and the VGA's load coils from 50 to 90 pH, which gives 17.05 GHz there (ac,
signoff sim on 0829fe7, front end schematic, OUT extracted). On 88f74fd, with the front end's rail-ramp fixes and OUT's ecm clamp merged as well, pam4 at ff_hot
reads rlm 0.9271 and eye_ratio 0.868, pam4 at ss_hot rlm 0.957, pam4_lo at ff_hot rlm 0.933
(signoff sim, nominal sample, front end schematic, OUT extracted).

The sign-off run of 3af377a (.ci/run, front end schematic, OUT extracted) reads rlm 0.9277 at
ff_hot, the lowest of the five corners, and bw_3db 17.02 GHz at ss_hot.
