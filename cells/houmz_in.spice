* houmz_in: input termination, emitter followers and level shift (VCC 3.3 V)
* inp/inn: pads (50 ohm rppd to VCC each); op/on: about 2.22 V at tt, 3 mA follower sinks.
* op/on also take DCOC's correction current (cp/cn), carried by the followers.
.subckt houmz_in inp inn op on ib vcc gnd
* terminations: 260 ohm/sq x 0.165 sq + two 3.5 ohm heads = 50 ohm; 10 um wide for low head R
XRT1 vcc inp gnd rppd w=10u l=1.65u
XRT2 vcc inn gnd rppd w=10u l=1.65u
* followers: Nx=3 carries 3 mA (+1 mA from DCOC) at 1.0-1.33 mA a stripe; the smallest Nx that
* keeps the peak under 2 mA a stripe, so the pad sees little Cbc
XQ1 vcc inp ep gnd npn13G2 Nx=3
XQ2 vcc inn en gnd npn13G2 Nx=3
* level shift: 67 ohm x 3 mA = 0.20 V centres the VGA pair's VCE window (0.25 V took it to
* 1.63 V at ss_cold with the swing); 5 um wide for 4 mA
XRL1 ep op gnd rppd w=5u l=1.02u
XRL2 en on gnd rppd w=5u l=1.02u
* bypass: 0.6 pF across 67 ohm, RC corner at 4 GHz: the shift is short-circuited over the band
XCL1 ep op cap_cmim w=20u l=20u
XCL2 en on cap_cmim w=20u l=20u
* sinks, 3 mA each: 260 ohm collector rppd drops 0.78 V so the sink's VCE stays under 1.6 V at
* ff_hot (op/on highest), and its collector capacitance hangs off op/on behind 260 ohm
XRC1 op c1 gnd rppd w=4u l=3.74u
XRC2 on c2 gnd rppd w=4u l=3.74u
* Nx=3 at 1 mA a stripe; 104 ohm x 3 mA = 0.31 V (0.40 V of Re0 less the density VBE step and
* the internal emitter resistance), trimmed at tt for 3.0 mA
XQ3 c1 nb s1 gnd npn13G2 Nx=3
XQ4 c2 nb s2 gnd npn13G2 Nx=3
XRE1 s1 gnd gnd rppd w=4u l=1.33u
XRE2 s2 gnd gnd rppd w=4u l=1.33u
* reference: ib (100 uA) on a Nx=1 diode with 4 kohm (0.40 V) so the 30x ratio rests on the rppd
XQ0 q0c nb e0 gnd npn13G2 Nx=1
* 7 kohm in the diode's collector drops 0.7 V of ib: Q0's VCE = VBE + helper VGS - 0.7 V, about 1.1 V
XRQ0 ib q0c gnd rppd w=1u l=26.6u
XRE0 e0 gnd gnd rppd w=1u l=15.1u
* beta helper: sg13_hv NMOS follower feeds the sinks' base current (draws nothing from ib);
* 10 um wide so ib sits at 2.0-2.35 V over the corners (headroom for BIAS's PMOS)
XMH vcc ib nb gnd sg13_hv_nmos w=10u l=0.45u ng=2
* helper bleed: about 60 uA (21 kohm rhigh from 1.2 V) keeps the helper on at every corner
XRB nb gnd gnd rhigh w=0.5u l=7u
* ib node capacitor: dominant pole of the helper loop (0.25 mS / 0.29 pF, about 140 MHz);
* a 10 % ib step settles without overshoot
XCB ib gnd cap_cmim w=14u l=14u
* estimated wire loads
C1 op gnd 5f
C2 on gnd 5f
.ends houmz_in
