# Real-number model

model/houmz.sv is the whole driver as a chain of equations on a fixed step of one 32nd of the
28 GBd unit interval (1.116 ps). The input is the differential source EMF over two and the output
is v(tp, tn) at the 100 ohm termination, so the model's gain is the benches' S21dd. Every step
runs the parts below in order.

| part | equation | parameters |
|---|---|---|
| offset loop | y = x - z, dz/dt = 2 pi f_hp (x - z), z = 0 at reset | f_hp_hz |
| gain against control | G(vgc) = 10^((G_in(vgc) + G_vga(vgc) + G_buf + G_out) / 20), G_in and G_vga linear in dB between vgc = k VCC / 8 | vcc_v, in_gain_db_0..8, vga_gain_db_0..8, buf_gain_db, out_gain_db |
| peaking zero and pole | (1 + s/wz) / (1 + s/wp) | f_zero_hz, f_pole_hz |
| compression | L tanh(u / L) | limit_v |
| output poles | 1 / (1 + s/wo)^2 | f_out_hz |

Each pole is stepped as y += a (x - y) with a = 1 - exp(-2 pi f dt), taken at reset, so a
parameter change needs a reset to be seen.

## Ports

| port | direction | type | meaning |
|---|---|---|---|
| clk | in | logic | one model step a rising edge |
| reset | in | logic | clears every state on a rising edge and takes the coefficients |
| vin | in | real | differential source EMF / 2, V |
| vgc | in | real | gain control, V (0 to vcc_v) |
| vout | out | real | differential output at the termination, V |
| step_s | in | real | the fixed step, s |
| vcc_v ... f_out_hz | in | real | the parameters above (in_gain_db and vga_gain_db are arrays of nine) |

## Parameters

The testbench model/tb_houmz.sv reads the parameters from a plain text file of `name value`
lines (`#` starts a comment). A missing, unknown, repeated or out-of-range name, or a line that
is not exactly a name and a number, stops the run with a message and exit code 1.

The command bench model (python/model_bench.py) takes every parameter from block runs at the
corner it runs at, in one ngspice deck (model_blocks.sp). The leaf blocks are chained as in
houmz_top, each loaded by its next stage, with a 100 uA source into each block's ib in place of
BIAS and vgc driven at the VGA's own pin. houmz_top is not used, so a slip in the top does not
reach the model. Each gain is read at the block's own ports at 100 MHz.

| parameter | from |
|---|---|
| vcc_v | the corner's VCC |
| in_gain_db_k | v(in_op, in_on) over EMF / 2 at vgc = k VCC / 8 (the VGA's input loads IN differently at each control) |
| vga_gain_db_k | v(vga_op, vga_on) over v(in_op, in_on) at vgc = k VCC / 8 |
| buf_gain_db | v(buf_op, buf_on) over v(vga_op, vga_on), vgc = VCC |
| out_gain_db | v(tp, tn) over v(buf_op, buf_on), vgc = VCC |
| f_hp_hz | the chain's S21dd from 10 Hz up, offset loop closed: where it falls 3 dB under its 100 MHz value |
| f_zero_hz, f_pole_hz, f_out_hz | least-squares fit in dB to the chain's S21dd shape at vgc = VCC, from 100 MHz to where it is 10 dB down |
| limit_v | 1 GHz sine stepped over 0.25 to 2.4 times a linear 2.4 Vppd (2 ns a step): L is set so that L tanh(u / L) gives the chain's 1 dB compression swing on the same steps (houmz_meas.p1db on both) |

The bench then runs the whole driver on transistors (houmz_top with the fixture of benches/ac.sp)
at the same nine controls, from 100 MHz to 100 GHz, and writes its S21dd into s21_vgc.txt in the
run folder (a header row, then the frequency and one column a control, in dB).

## Verilator and Icarus

The bench builds the testbench in Verilator and in Icarus (`iverilog -g2012`) and runs both at the
same step. Both print the model's gain at 100 MHz at the nine controls (a 1 mV sine, the
fundamental over the last two of three periods), and both run the PRBS15 pattern at the final
amplitude. The run fails if the gains differ by more than 1e-6 dB or the waveforms by more than
1 nV. Both simulators run the same double-precision arithmetic in the same order, so only the
last printed digit may differ. A larger difference means that the two read the model differently
(an event race or a real-to-integer conversion). In every run so far the two were identical.

## Figures

gain_err_db is the largest |model - whole driver| of the 100 MHz gain over the nine controls.
rlm_prbs15 is the RLM of the model at 2.0 Vppd (V3 - V0 within 0.5 %), 28 GBd PRBS15 PAM4
(65534 bits, 32767 symbols, generated at run time by tests/cases/gen_prbs15_pam4.py), maximum
control, measured by houmz_meas.pam4_levels. Each figure below comes from
`signoff sim signoff/houmz.toml model --corner CORNER` at commit 505be0d, the front end schematic
and OUT extracted, one corner at a time.

| corner | gain_err_db | rlm_prbs15 | f_hp | 1 dB swing | limit_v | CPU time |
|---|---|---|---|---|---|---|
| tt | 0.021 | 0.9335 | 780 kHz | 3.23 Vppd | 2.51 V | 117 s |
| ss_hot | 0.001 | 0.9312 | 480 kHz | 3.37 Vppd | 2.63 V | 133 s |
| ss_cold | 0.001 | 0.9425 | 624 kHz | 3.48 Vppd | 2.71 V | 114 s |
| ff_cold | 0.046 | 0.9210 | 1.18 MHz | 2.93 Vppd | 2.28 V | 117 s |
| ff_hot | 0.059 | 0.9058 | 906 kHz | 2.79 Vppd | 2.16 V | 139 s |

model_gain (at most 0.7 dB) is met at every corner. rlm_prbs15 (stretch, at least 0.95) is missed
at every corner. The chain of blocks and the model agree within 0.003 dB, so the remaining gain
error is the difference between the whole driver and the chain, that is BIAS against the block
runs' ideal references.

The CPU time is that of the whole `signoff sim` process. About half of it is ngspice (35 to 49 s
for the block runs and 12 to 27 s for the driver), and most of the rest is Verilator's build
(about 18 s) and the Icarus PRBS15 run (about 40 s).

The planted fault tests/faults/vgc_tied.patch ties the VGA's control to VCC in houmz_top. Applied
to a copy and run with the same command at tt (commit 505be0d), it gave gain_err_db = 10.89 dB:
the driver stays at 21.77 dB while the model follows the VGA's block runs down to 10.89 dB at
vgc = 0. The other corners were not run with the fault. Their VGA ranges in the block runs are
9.0 to 11.6 dB, so an error of that size is expected there at vgc = 0.

## What failed on the way

- The first cut took IN's gain at maximum control only. The model then read 0.116 dB low at tt and
  0.206 dB low at ss_hot at vgc = 0 (commit ed0087a), because the VGA's input impedance changes
  with control and loads IN by up to 0.2 dB. IN's gain is now a table over the same nine controls.
- The tanh limit is matched at the 1 dB compression point, and a tanh compresses earlier than the
  transistors do. At tt a linear 2.16 Vppd is 0.23 dB compressed in the chain and 0.39 dB
  in the tanh, so the model's middle levels sit low and rlm_prbs15 reads 0.906 to 0.943. The row
  is a stretch row and gates nothing. A tanh that matched the small compression (L = 3.3 V) would
  place the 1 dB swing at 4.2 Vppd against the chain's 3.2 Vppd. The model's RLM is therefore
  likely pessimistic: at ff_hot it reads 0.906 on PRBS15, where the pam4 bench on transistors
  read 0.9217 on PRBS7 in the sign-off run of 29d3f0c.
- Verilator and Icarus count a short `$sscanf` match differently (Verilator returns -1 where
  Icarus returns the fields found), so the parameter reader tests a third field and a number's
  trailing characters with separate calls.

## Operating point of the blocks deck at ff_hot

After OUT gained its ecm clamp (gated by its ib) the model bench stopped at ff_hot: the
operating point of model_blocks.sp failed at vgc = 0, VCC / 4 and VCC / 2 (gmin and source
stepping and the transient fallback all gave up, with "trouble with xin.xq1"), while the other
points and the whole driver's benches converged. Restarting each point (reset), extra gmin
steps, noopiter, a reversed or a DC-swept order of the control points did not clear every point.
The deck feeds each block's ib from an ideal 100 uA source, where the driver has BIAS's mirrors
with their own output resistance, so a node whose devices start off has no DC path for the
Newton iterations. A 100 Mohm resistor from each ib to ground (10 nA, 0.01 % of the bias) gives
every control point a converged operating point at ff_hot without gmin stepping.
