# DCOC: first stage in triode with VCC low and VCCO high

Symptom: make crossed on 9b0b3cb, g_ff_3135_5250_95 (ff, 95 C, VCC 3.135 V, VCCO 5.25 V): the offset
loop's return at 1 Hz was 0.28 to 0.80, so loop_pm printed 0. The offset bench there read
205 mV (30 samples, 25 over 15 mV).

Cause: MN1/2's gates sat on the followers' emitters, an output level less a VBE, so they rose
with VCCO, while the drains hang 1 V under VCC. Operating points of the loop deck on 1f19ffe's
netlists (front end schematic, OUT extracted) at that case:
gate 3.36 V, common source 2.18 V, drains 2.22 V, so VDS was 0.04 V. Over the whole grid VDS
ran from 0.04 V to 1.01 V. With VCCO at 5.25 V and VCC at 3.135 V it was 0.04 to 0.24 V.

Fix (cells/houmz_dcoc.spice):

- Each follower sink (27.4 kohm rppd, unchanged in total) is split 28:78 squares, and the
  low-pass takes the tap, 0.736 of the emitter. The gates are 0.7 to 0.9 V lower, so VDS
  is now 0.43 V at the failing case and 0.43 to 1.30 V over the grid (operating points of the
  loop deck with the kept sizes).
- The tap scales the loop's signal by 0.736. The first stage is 320/1 um (from 160/1 um),
  which has more gm per current. Its loads are 12.5 kohm (from 10 kohm), so the return is
  higher than before the tap: dcoc_loop gives 34.0 at tt and 27.1 at ff_hot, against 30.0
  and 24.2.
- The tap's ratio mismatch lands on the output as a share of the emitter level. With 1 um
  wide taps, DCOC's own offset (dcoc_offset, ff_hot, 30 samples) went from 1.94 to 3.93 mV
  sigma. 3 um wide taps and eight followers a side (from four) bring it to 2.37 mV.
- The VCCO-down diode stays on the gate, not the tap: the tap's 20 kohm to ground sinks the
  diode's current. With it on the tap, the drains sat at 3.08 V with VCCO at 0 V (dcoc_rails,
  tt). Now they sit at 2.12 V.

Attempts, each judged by dcoc_loop and the whole driver's offset bench (30 samples), run with
`signoff sim` (front end schematic, OUT extracted). The offset at tt before the change is the CI
run of fcb4c1c. The CI run of e16c7c4, with the kept sizes and CM's hold of 22c1e0e, gives
9.09 mV there; the reason it differs from the 8.12 mV below was not looked into:

| attempt | return at tt | offset tt, max control | offset ff_hot and ss_hot, vgc = 0 |
|---|---|---|---|
| before (gates on the emitters) | 30.0 | 9.73 mV | 16.49 mV, 2 of 60 over 15 mV |
| tap 0.772, 1 um wide, pair 160/1 um | 23.9 | 12.31 mV | not run |
| tap 0.772, 1 um wide, pair 320/1 um | 29.5 | 10.88 mV | 21.53 mV, 5 over |
| tap 0.772, 3 um wide, 8 followers | (not run) | 8.97 mV | 23.76 mV, 4 over |
| tap 0.772, 3 um wide, 8 followers, 12.5 kohm loads | 35.5 | (not run) | (not run) |
| tap 0.736, 3 um wide, 8 followers, 12.5 kohm loads (kept) | 34.0 | 8.12 mV | 15.34 mV, 2 over |

With the kept design, the loop bench at g_ff_3135_5250_95 gives 87.4 degrees, and the offset
bench there (maximum control, 30 samples) gives 11.82 mV, against 205 mV before.

The offset at the hot corners with the lowest control is still over 15 mV in 2 of 60
samples. That row is a stretch row, judged at tt with maximum control only. The grid's
results after the fix are in doc/crossed_corners.md.
