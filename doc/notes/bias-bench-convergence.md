# bias_out: no operating point at ss, 0 C, VCC 3.465 V

Symptom: make crossed, g_ss_3465_4750_0, g_ss_3465_5250_0 and rc_ss_bcs_0: the BIAS block
bench stopped in ngspice ("Transient op failed, timestep too small", trouble with a load
HBT of the normal-rails copy). Its checks there failed as not measured. The driver's own
benches converge at the same cases.

Cause: the bench, not the block. Each of its four BIAS copies (normal rails, VCCO at 0 V, VCC
at 0 V, pins swept) found its operating point alone at g_ss_3465_4750_0, but the four in one
matrix did not. The npn13G2 loads warm themselves (self-heating), and ngspice reported a NaN
temperature on the way. Raising the loads' 10 nA keep-alive current to 30 nA, 100 nA or 1 uA
did not help, and neither did itl1=1000, gminsteps=50 or noopiter. Some of these cleared the
first operating point and then failed in a later sweep.

Fix: `.option rshunt=1e13` in benches/blocks/bias_out.sp. This puts 10 Tohm from every node
to ground, 0.35 pA at 3.465 V. All three cases and tt now converge. ib_err_max_pct is 0.49 to
0.72 %, and with VCCO at 0 V ib_out is 1.1e-8 uA.
