# VGA: 10 dB of peaking at vgc = 0 with a fixed peaking capacitor

Symptom: with a plain cap_cmim (7 x 7 um, 73 fF) across the VGA's emitters, the chain
IN + VGA + BUF (fe_ac, tt, L1 = 150 pH) peaked 10.2 dB at vgc = 0 (gain -2.1 dB at 1 GHz),
against 0 dB at vgc = VCC.

Cause: at vgc = 0 the degeneration is the 180 ohm rppd alone, so the capacitor's zero falls
near 12 GHz and the gain climbs towards its maximum-control value. At vgc = VCC the
degeneration is about 29 ohm and the same capacitor's zero sits near 75 GHz, where it does
little.

Fix: the capacitor goes in series with a triode sg13_hv switch whose gate is on vgc (two
150 fF cap_cmim around a 20 um switch, 60 kohm rhigh for the switch's DC). The zero now
fades with the gain. fe_ac, tt, L1 = 200 pH: peaking 0.53 dB at vgc = VCC, 4.2 dB at
vgc = 0 (5.7 dB at ff_cold).

Still open: the 4.2 dB left at vgc = 0 comes from the emitter nodes' own capacitance
against the 180 ohm (the triode NMOS's junctions, tails, pair) and from L1.
