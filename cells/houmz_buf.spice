* houmz_buf: emitter-follower pair driving OUT's inputs (about 150 fF and 1 mA a side)
* ip/in at the VGA collectors (about 2.46 V); op/on about 1.58 V at tt.
.subckt houmz_buf ip in op on ib vcc gnd
* followers: Nx=6 at 8 mA of sink + 1 mA for OUT, 1.5 mA a stripe; 150 fF at +-0.14 V, 14 GHz
* adds about 1.9 mA at the peak (1.8 mA a stripe, estimated)
XQ1 cp ip op gnd npn13G2 Nx=6
XQ2 cn in on gnd npn13G2 Nx=6
* collector drop: 82 ohm x 9 mA = 0.74 V centres VCE in 0.45-1.6 V over the corners with the
* swing: 0.64-1.56 V (vce bench, VCCO 5.25 V, CI run of 41cb99c; 62 ohm left 1.70 V at ff_hot,
* 75 ohm 1.61 V); 10 um wide for 11 mA
XRC1 vcc cp gnd rppd w=10u l=2.885u
XRC2 vcc cn gnd rppd w=10u l=2.885u
* bypass: 1.35 pF with 82 ohm, corner at 1.4 GHz
XCC1 cp gnd cap_cmim w=30u l=30u
XCC2 cn gnd cap_cmim w=30u l=30u
* sinks: Nx=6 at 8 mA; 37 ohm x 8 mA = 0.30 V (0.40 V of Re0 less the density VBE step and
* the internal emitter resistance), trimmed at tt
XQ3 op nb s1 gnd npn13G2 Nx=6
XQ4 on nb s2 gnd npn13G2 Nx=6
XRE1 s1 gnd gnd rppd w=10u l=1.155u
XRE2 s2 gnd gnd rppd w=10u l=1.155u
* reference: ib (100 uA) on a Nx=1 diode with 4 kohm (0.40 V)
XQ0 q0c nb e0 gnd npn13G2 Nx=1
* 7 kohm in the diode's collector drops 0.7 V of ib: Q0's VCE = VBE + helper VGS - 0.7 V, about 1.1 V
XRQ0 ib q0c gnd rppd w=1u l=26.6u
XRE0 e0 gnd gnd rppd w=1u l=15.1u
* beta helper: carries the base current of 16 mA of sinks (as in houmz_in)
XMH vcc ib nb gnd sg13_hv_nmos w=10u l=0.45u ng=2
XRB nb gnd gnd rhigh w=0.5u l=7u
XCB ib gnd cap_cmim w=14u l=14u
* estimated wire loads
C1 op gnd 10f
C2 on gnd 10f
.ends houmz_buf
