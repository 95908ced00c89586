# Front end over the corners at both controls

The front end after the changes in the notes on the VGA's VCE window and on the gain-control
law, checked with one bench at one corner at a time. Two further failures came up on the way.

BUF's followers reached 1.6035 V at ff_hot (vce bench, VCCO 5.25 V, both controls) with an 82
ohm collector drop. The drop is now 86 ohm (0.77 V): 1.580 V in the same run.

BUF's sinks reached 1.5455 V at ff_cold (vce bench, vgc = 0). They now have 12 ohm (0.1 V) in
their collectors, since their collectors sit on OUT's ground-referenced inputs and take the
whole swing.

The residual offset met its stretch row with no change to DCOC: 10.8 mV at worst over 30
samples (offset bench, tt, schematic), against 19.7 mV before. IN's 150 ohm level-shift
resistor carries DCOC's correction current, so the loop gain rose about two times, and the
loop's phase margin stayed at 84 deg or more at every corner (loop bench).
