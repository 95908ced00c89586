# Front end over the corners at both controls

The front end after the changes in the notes on the VGA's VCE window and on the gain-control
law, checked with one bench at one corner at a time. Two further failures came up on the way.

BUF's followers reached 1.6035 V at ff_hot (vce bench, VCCO 5.25 V, both controls) with an 82
ohm collector drop. The drop is now 86 ohm (0.77 V): 1.580 V in the same run.

BUF's sinks reached 1.5455 V at ff_cold (vce bench, vgc = 0). They now have 12 ohm (0.1 V) in
their collectors, since their collectors sit on OUT's ground-referenced inputs and take the
whole swing.

The residual offset met its stretch row with no change to DCOC: 8.85 mV at worst over 30
samples (offset bench, tt, schematic), against 19.7 mV before. IN's 150 ohm level-shift
resistor carries DCOC's correction current, so the loop gain rose about two times, and the
loop's phase margin stayed at 84 deg or more at every corner (loop bench).

## Crossed corners

fe_ac was run once at each control at four corners outside the locked set (benches/blocks/
blocks.toml): fast process at 95 C with both rails low, slow process at 0 C with both rails
high, slow MOS and HBT with fast rppd and cap_cmim, and the reverse. Every operating point
converged, ecm stayed within 0.664-0.732 V, S11dd within -16.2 dB, and every HBT of IN, VGA,
BUF and CM within 0.59-1.39 V. Nothing failed. The weakest figure is the block chain's gain at
maximum control with slow devices and fast rppd (x_ss_rescap_bcs): 7.43 dB against 8.15 dB at
x_ff_hot_low and 8.6 dB at ss_hot, because the loads' rppd is low there. The whole driver was
not run at these corners.

| corner | chain gain at vgc = VCC (dB) | peaking at vgc = 0 (dB) | HBT VCE range, both controls (V) |
|---|---|---|---|
| x_ff_hot_low | 8.15 | 5.56 | 0.64-1.30 |
| x_ss_cold_high | 10.56 | 3.08 | 0.71-1.38 |
| x_ss_rescap_bcs | 7.43 | 3.75 | 0.71-1.39 |
| x_ff_rescap_wcs | 12.16 | 4.89 | 0.59-1.34 |
