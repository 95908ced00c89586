* houmz_vga: RC-degenerated differential pair with gain control, CM-controlled collector sinks
* ip/in at about 2.22 V; op/on set by the CM loop (about 2.47 V at tt); lp/ln to VCC via coil L1.
* Non-inverting: ip's device drives on, in's device drives op.
.subckt houmz_vga ip in op on lp ln vgc cm ib vcc gnd
* pair: Nx=5 at 7 mA, 1.4 mA a stripe at rest, 1.75 mA at +-0.14 V of collector swing
XQ1 on ip e1 gnd npn13G2 Nx=5
XQ2 op in e2 gnd npn13G2 Nx=5
* loads: 76 ohm (260 ohm/sq x 0.273 sq + heads); 14 um wide for the 15.5 mA of ff_hot at
* 1.2 mA/um. 76 ohm x 7 mA (+10 %) leaves the CM sinks some current at ss_cold (80 ohm left
* them at zero)
XRL1 lp op gnd rppd w=14u l=3.825u
XRL2 ln on gnd rppd w=14u l=3.825u
* degeneration between the emitters: rppd 180 ohm sets the lowest gain (vgc = 0, MOS off)
XRD e1 e2 gnd rppd w=4u l=2.5u
* triode sg13_hv NMOS, gate on vgc: 91 um sets +10.5 dB at vgc = VCC (VGS = 2 VBE + level shift)
XMD e1 vgc e2 gnd sg13_hv_nmos w=91u l=0.45u ng=10
* peaking zero across the degeneration: two 150 fF cap_cmim (75 fF in series) through a triode
* switch on vgc, so the zero fades with the gain (a fixed cap peaked 10 dB at vgc = 0)
XCD1 e1 x1 cap_cmim w=10u l=10u
XCD2 x2 e2 cap_cmim w=10u l=10u
* switch: 20 um, about 130 ohm at vgc = VCC; off (only its junctions) at vgc = 0
XMS x1 vgc x2 gnd sg13_hv_nmos w=20u l=0.45u ng=4
* 60 kohm rhigh give the switch's floating ends their DC (the emitters' level)
XRX1 e1 x1 gnd rhigh w=0.5u l=20u
XRX2 e2 x2 gnd rhigh w=0.5u l=20u
* split tails: Nx=5 at 7 mA; 41.6 ohm x 7 mA = 0.29 V (0.40 V of Re0 less the density VBE step
* and the internal emitter resistance), trimmed at tt
XQ3 e1 nb t1 gnd npn13G2 Nx=5
XQ4 e2 nb t2 gnd npn13G2 Nx=5
XRT1 t1 gnd gnd rppd w=10u l=1.33u
XRT2 t2 gnd gnd rppd w=10u l=1.33u
* collector sinks: npn cascode (Nx=5, up to 9 mA at 1.8 mA a stripe) keeps the sink's VCE equal
* to the pair's and hides the wide NMOS's drain capacitance from op/on
XQ5 op ncas k1 gnd npn13G2 Nx=5
XQ6 on ncas k2 gnd npn13G2 Nx=5
* sg13_hv NMOS, gate on cm: 200 um takes 0.4 mA (ss_cold) to 9 mA (ff_hot) within cm = 0.80..1.31 V,
* under CM's output limit (120 um needed 1.51 V at ff_hot); 20 ohm source rppd linearises it
XM5 k1 cm r5 gnd sg13_hv_nmos w=200u l=0.45u ng=20
XM6 k2 cm r6 gnd sg13_hv_nmos w=200u l=0.45u ng=20
XR5 r5 gnd gnd rppd w=10u l=0.5u
XR6 r6 gnd gnd rppd w=10u l=0.5u
* cascode base at the input common mode (two 5 kohm from ip/in, 0.6 pF to gnd): cascode emitter
* follows the pair's emitters, so both VCE track
XRC1 ip ncas gnd rppd w=1u l=19u
XRC2 in ncas gnd rppd w=1u l=19u
XCC ncas gnd cap_cmim w=20u l=20u
* reference: ib (100 uA) on a Nx=1 diode with 4 kohm (0.40 V)
XQ0 q0c nb e0 gnd npn13G2 Nx=1
* 7 kohm in the diode's collector drops 0.7 V of ib: Q0's VCE = VBE + helper VGS - 0.7 V, about 1.1 V
XRQ0 ib q0c gnd rppd w=1u l=26.6u
XRE0 e0 gnd gnd rppd w=1u l=15.1u
* beta helper: carries the base current of 14 mA of tails (as in houmz_in)
XMH vcc ib nb gnd sg13_hv_nmos w=10u l=0.45u ng=2
XRB nb gnd gnd rhigh w=0.5u l=7u
XCB ib gnd cap_cmim w=14u l=14u
* estimated wire loads
C1 op gnd 10f
C2 on gnd 10f
C3 e1 gnd 5f
C4 e2 gnd 5f
.ends houmz_vga
