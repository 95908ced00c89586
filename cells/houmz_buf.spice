* houmz_buf: emitter-follower buffer
.subckt houmz_buf ip in op on ib vcc gnd

* followers
* Nx=6 at 8 mA of sink and 1 mA for OUT, 1.5 mA a stripe; OUT's 150 fF adds about 1.9 mA at 14 GHz
XQ1 cp ip op gnd npn13G2 Nx=6
XQ2 cn in on gnd npn13G2 Nx=6
* 86 ohm drops 0.77 V and centres VCE in 0.45-1.6 V over the corners (82 ohm left 1.60 V at
* ff_hot); 10 um wide for 11 mA
XRC1 vcc cp gnd rppd w=10u l=3.03u
XRC2 vcc cn gnd rppd w=10u l=3.03u
* 1.35 pF bypass, corner at 1.4 GHz
XCC1 cp gnd cap_cmim w=30u l=30u
XCC2 cn gnd cap_cmim w=30u l=30u

* sinks
* Nx=6 at 8 mA; 37 ohm x 8 mA = 0.30 V, the reference's 0.40 V less the density VBE step
XQ3 k1 nb s1 gnd npn13G2 Nx=6
XQ4 k2 nb s2 gnd npn13G2 Nx=6
XRE1 s1 gnd gnd rppd w=10u l=1.155u
XRE2 s2 gnd gnd rppd w=10u l=1.155u
* 12 ohm drops 0.1 V, so the sinks stay under 1.6 V at ff_cold with the swing at vgc = 0
XRK1 op k1 gnd rppd w=10u l=0.35u
XRK2 on k2 gnd rppd w=10u l=0.35u

* reference
* ib (100 uA) on a Nx=1 diode with 4 kohm (0.40 V)
XQ0 q0c nb e0 gnd npn13G2 Nx=1
* NMOS diode in the collector, twice the helper's width, so Q0's VCE rests at VBE plus the
* helper's VGS less the diode's (0.78 to 0.86 V). A 7 kohm rppd here let the collector follow ib
* early in a VCC ramp, before Q0 conducts, up to Vth + VBE (1.665 V at ss_cold)
XMD ib ib q0c gnd sg13_hv_nmos w=20u l=0.45u ng=4
XRE0 e0 gnd gnd rppd w=1u l=15.1u
* beta helper: sg13_hv follower carries the sinks' base current, not ib
XMH vcc ib nb gnd sg13_hv_nmos w=10u l=0.45u ng=2
XRB nb gnd gnd rhigh w=0.5u l=7u
XCB ib gnd cap_cmim w=14u l=14u

* estimated wire loads
C1 op gnd 10f
C2 on gnd 10f
.ends houmz_buf
