# VGA pair over 1.6 V at ss_cold and IN's sinks at ff_hot, lowest gain control

Symptom: the vce bench (VCCO 5.25 V, schematic) at vgc = 0 put the VGA pair at 1.827 V at
ss_cold and IN's sink XQ4 at 1.698 V at ff_hot; at maximum control the VGA pair reached 1.614 V
at ss_cold. The input swing is about four times larger at the lowest gain, and the pair's
emitters follow it while its collectors swing the other way.

Cause: the window from the VGA's emitters to its collectors is ecm + 4 VBE + shift - VCC, so it
spans 0.73 V over the corners (fe_ac, first cut: 1.44 V at ss_cold, 0.71 V at ff_hot, with IN's
fixed 0.2 V shift). At vgc = 0 the pair's settled VCE swings about +-0.3 V around that (vce
bench, levels 3 and 0). IN's HBT sinks sat on op/on, which range 2.0-2.9 V with the swing.

Attempts, in order (fe_ac at both controls, then the vce bench at ss_cold and vgc = 0):

| change | result |
|---|---|
| IN's sinks moved onto the followers' emitters, no shift | ss_cold pair 1.625 V (vce bench, vgc = 0); ff_hot pair down to 0.25 V (fe_ac, vgc = 0), so the window moved rather than shrank |
| tracking shift, 20:1 mirror from a three-diode plus NMOS-diode stack on VCC | shift 0.02 V at ss_cold, 0.07 V at tt, 0.18 V at ff_hot: too weak at ff_hot |
| 56:1 mirror, 15 ohm in each VGA collector (0.1 V) | ss_cold pair 1.538 V (vce bench, worse of both controls); fe_ac window 0.95 V (ff_hot) to 1.16 V (ss_cold) |

Fix: IN's sinks are sg13_hv NMOS on the followers' emitters behind 260 ohm, so no HBT sees the
emitters' range. A 150 ohm rppd (2 pF bypass) between each emitter and op/on carries a sink
current that follows VCC - 3 VBE - VGS: 0.056 V of shift at ss_cold, 0.19 V at tt and 0.47 V
at ff_hot (fe_ac). The VGA's collectors drop 0.1 V in 15 ohm, and the tails' collectors 0.2 V
in 28 ohm so the tails stay under 1.6 V at ff_hot. fe_ac.sp now opens with `.options itl1=1000
rshunt=1e12`, since its operating point failed at ff_hot without them.

Note that the 150 ohm also raises the offset loop's gain by about two (its correction current
flows in it) and leaves a shelf in the gain below the bypass corner (530 MHz), smaller than
0.3 dB at vgc = 0 at tt (whole driver).
