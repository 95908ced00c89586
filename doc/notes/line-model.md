# The bench's 50 ohm lines: T element and LTRA

Symptom: out_dc at ss_cold (OUT alone, outputs into two 50 ohm T elements of 20 ps and 100 ohm)
stopped with 'timestep too small' at 80.005 ps, before any signal; with a 23 ps line it stopped
at 92.005 ps, four line delays in both cases. With the lines replaced by wires the transient
ran. With an LTRA line (r = 0 or 0.1 ohm/m) the transient ran, but the far end never moved.

Cause: ngspice's lossless T element under gear integration at its own breakpoints (multiples
of its delay); the common mode, open at the 100 ohm differential termination, reflects there.
Terminating the common mode (2 x 50 ohm to a bypassed centre) did not help.

Fix: benches/houmz_line.inc, a lumped line of 20 LC sections (125 pH, 50 fF): 50 ohm, 50 ps,
ladder cut-off 127 GHz. out_dc at ss_cold then ran; the far end crossed zero 50.9 ps after the
near end.
