# rlm_lo under 0.92 at ss_hot

Symptom: pam4_lo at ss_hot (vgc = 0, schematic) gives rlm 0.903 to 0.917 against 0.92, where
the first cut gave 0.964. main_lo holds (0.81-0.84). Every other corner meets rlm_lo (pam4_lo:
0.977 tt, 0.933 ss_cold, 0.954 ff_cold, 0.956 ff_hot).

Attempts, each one pam4_lo run at ss_hot:

| MA's share of the control | MA's VGS at vgc = 0, ss_hot (fe_ac) | rlm | main_lo |
|---|---|---|---|
| 0.30 | about 0.9 V, weak inversion | 0.903 | 0.837 |
| 0.36 (kept) | 0.79 V | 0.917 | 0.823 |
| 0.42 | lower still | 0.904 | 0.810 |

Taking MA further under its threshold did not keep improving rlm, so MA's weak inversion is not
the whole cause. The 0.42 share also left the law flat over its first quarter at ss_cold (fe_law:
9.83, 9.83, 10.11 dB at 0, 1/8 and 2/8), so 0.36 stays. Not yet separated: compression of the
larger input at the lowest gain in IN and the VGA pair, and the gain shelf of IN's 150 ohm
below 530 MHz, which the PRBS7 pattern sees as level-dependent wander. The next run is pam4_lo
at ss_hot with the shelf's bypass raised to 8 pF, then with the lowest gain raised 1 dB.

Fourth attempt: the fixed degeneration went from 180 to 140 ohm (lowest gain up 1.7 dB at
ss_hot) together with the overshoot changes (L1 50 pH, 0.15 pF switched peaking capacitor). The
pam4_lo run at ss_hot (schematic front end, OUT extracted) gives rlm 0.942, eye_ratio 0.858 and
overshoot 4.4 %, so rlm_lo is met there. Only this corner was run.
