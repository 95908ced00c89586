# A deck's .option line lost after alterparam and reset

Symptom: pam4 at tt, mismatch samples 2 and 4 of 5, stopped with 'timestep too small ... trouble
with q.xdut.xout.xqtb' at 1.436 ns of the first PRBS7 transient, with ordinary waveforms up to
the stop (tail VCE 0.48 V); out_dc at ss_cold stopped with 'timestep too small' at 80 ps of a transient with no
signal yet; the same transient run straight after the operating point finished. The pam4,
pam4_lo and p1db decks stopped the same way at the slow corners and, at times, under mismatch.

Cause: `alterparam` followed by `reset` re-reads the netlist but not its `.option` line: the
integration method went back to trapezoidal and reltol to 1e-3 (ngspice's `option` command
printed both after the reset), and `option method=gear` typed in the control section after the
reset did not bring gear back. With trapezoidal integration the kit's models stop as the kit
notes warn.

Fix: no alterparam in any deck. The amplitude is changed with `alter esp gain` and
`alter esn gain` (the fixture's two source halves), the control and the rails with
`alter VGC dc` and `alter VCCO dc`, the loop breaks with `alter` on their L and C; the options
stay as [spice] sets them (a test deck printed gear and reltol 1e-4 with `option` after an alter).

On the way: with the options lost, abstol 1e-10 and vntol 1e-5 in [spice] seemed to mend the
mismatch samples, and turning off the HBTs' self-heating (selft=0) let some of the
failing decks finish, which first looked like the cause; once the options were kept (and the
bench's lines made lumped, doc/notes/line-model.md), pam4_lo at ss_cold and p1db at ss_hot ran
with the kit's default self-heating as well (eye_ratio 0.854 and 0.853, swing_p1db 3.03 and
3.00 Vppd, with and without it), so the cells keep it.
