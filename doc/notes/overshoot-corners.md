# Overshoot of the whole driver at the fast corners

Symptom: drv_step (whole driver, OUT extracted) at ff_cold rings after every edge. At the start
of this work it gave 41.9 % (0.24 Vppd) and 31.8 % (2.4 Vppd) past the outer levels at
maximum control, 81 % and 47.5 % at the lowest control, with 1.3 dB and 4.4 dB of peaking. At
ss_hot the same bench gave 8.6 % and 5.0 %, with 19.9 GHz of bandwidth.

Cause: the chain has two parts. The VGA's gain rose about 3 dB from 1 to 30 GHz at ff_cold
(L1 and the peaking capacitor), and the rest of the chain rolls off steeply above 35 GHz (OUT
alone rises 0.4 dB at 25 GHz, then falls 1.7 dB by 40 GHz). With the VGA made flat (L1 = 100
pH, no peaking capacitor) ff_cold still gave 16.7 % at full swing with 0.08 dB of peaking, so
about 16 % comes from IN, BUF and OUT alone. Whatever damps that part costs bandwidth at ss_hot
at the same rate, because OUT and BUF droop there (OUT 1.2 dB and BUF 1.6 dB down at 20 GHz).

Runs, each a scratch copy of the drv_step deck at one corner (maximum control, full swing at
ff_cold, bandwidth at ss_hot):

| change | ff_cold overshoot | ff_cold bw | ss_hot bw |
|---|---|---|---|
| none (L1 200 pH, 48 fF through a 20 um switch) | 31.8 % | 41.0 GHz | 19.9 GHz |
| L1 150 pH, no peaking capacitor | 22.6 % | 37.2 GHz | 17.2 GHz |
| L1 100 pH, no peaking capacitor | 16.7 % | 34.1 GHz | 16.2 GHz |
| BUF 10 ohm in series with each output | 12.7 % | 31.6 GHz | 14.1 GHz |
| BUF 5 ohm in series with each output | | | 16.6 GHz |
| L1 100 pH, 0.1 pF through a 40 um switch | 21.6 % | 36.0 GHz | 18.5 GHz |
| L1 50 pH, 0.15 pF through a 60 um switch (kept) | 19.7 % | 34.3 GHz | 18.6 GHz |
| L1 near zero, 0.22 pF through an 80 um switch | 19.6 % | 33.2 GHz | 18.7 GHz |

The switched emitter capacitor gives more bandwidth at ss_hot for the same overshoot than the
coil does, because its zero sits at the degeneration's resistance times its capacitance, and
the triode MOS is more resistive at the slow corners. A coil's zero does the opposite. A
series resistor at BUF's outputs damps best at ff_cold but is the costliest at ss_hot.

At the lowest control the peaking comes from the emitters' own capacitance against the fixed
degeneration. Dropping the degeneration from 180 to 115 ohm (scratch, ff_cold, with the kept
VGA) took the peaking from 2.2 to 0.9 dB and the full-swing overshoot from 36 % to 28 %, and
raised the lowest gain by 2.8 dB. The kept value is 140 ohm.

Kept: L1 50 pH, peaking capacitor 0.15 pF (two 14 x 14 um) through a 60 um switch, fixed
degeneration 140 ohm. drv_step with the kept cells (front end schematic, OUT extracted),
overshoot at 0.24 and 2.4 Vppd:

| corner | control | gain 1 GHz | bw | peaking | overshoot small / full |
|---|---|---|---|---|---|
| tt | hi | 22.4 dB | 25.3 GHz | 0.09 dB | 12.3 % / 8.2 % |
| tt | lo | 11.5 dB | 34.1 GHz | 0.16 dB | 22.4 % / 13.9 % |
| ss_hot | hi | 20.4 dB | 18.3 GHz | 0.11 dB | 11.3 % / 7.5 % |
| ss_hot | lo | 11.0 dB | 22.7 GHz | 0.06 dB | 6.9 % / 4.0 % |
| ss_cold | hi | 22.5 dB | 19.4 GHz | 0.04 dB | 5.8 % / 4.4 % |
| ss_cold | lo | 11.5 dB | 26.1 GHz | 0.06 dB | 8.1 % / 4.2 % |
| ff_cold | hi | 23.5 dB | 34.1 GHz | 0.22 dB | 24.1 % / 19.3 % |
| ff_cold | lo | 12.0 dB | 45.4 GHz | 1.30 dB | 43.3 % / 31.4 % |
| ff_hot | hi | 21.2 dB | 31.0 GHz | 0.35 dB | 24.1 % / 15.0 % |
| ff_hot | lo | 12.3 dB | 37.8 GHz | 0.56 dB | 31.5 % / 19.6 % |

The peaking at the lowest control is now at most 1.3 dB (ff_cold), against 4.4 dB before.
The gain-control law (fe_law), s11 and the vce rows were not run with the kept cells.

Still open: ff_cold stays above 15 % at both controls. The next runs are a fixed pole at the
VGA's load that the larger switched capacitor can cancel at the slow corners, and a damping
resistor at BUF's outputs with the peaking capacitor raised to win back ss_hot.

The pam4 run at ff_cold with the kept cells (maximum control, one sample) gives overshoot 16.6 %
at 2.4 Vppd, rlm 0.949 and eye_ratio 0.895. pam4_lo was run at ss_hot only (rlm-lo-ss-hot note).
