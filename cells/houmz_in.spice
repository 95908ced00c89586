* houmz_in: input terminations and followers
.subckt houmz_in inp inn op on ib vcc gnd

* terminations
* 50 ohm: 0.165 sq of rppd plus two 3.5 ohm heads, 10 um wide for a low head resistance
XRT1 vcc inp gnd rppd w=10u l=1.65u
XRT2 vcc inn gnd rppd w=10u l=1.65u

* followers
* Nx=3: 1 mA a stripe, the smallest Nx that keeps the peak under 2 mA a stripe (least Cbc on the pads)
XQ1 vcc inp ep gnd npn13G2 Nx=3
XQ2 vcc inn en gnd npn13G2 Nx=3

* level shift
* 150 ohm carries DCOC's correction, the VGA's base current and the tracking sinks' current, so
* op/on sit at the emitters less a shift that grows with VCC and temperature (below)
XRL1 ep op gnd rppd w=5u l=2.6u
XRL2 en on gnd rppd w=5u l=2.6u
* 20 pF bypass, corner at 53 MHz. op's load (DCOC's 2 kohm outputs into their drains, the
* sinks, the VGA's bases) makes op/ep step by 5 % between the corner and 1 GHz. At 530 MHz
* (2 pF) that step sat inside the PAM4 spectrum and moved the inner levels with the pattern:
* rlm 0.920 at ff_hot. A decade lower it reads 0.928. Bottom plate (Metal5) on the emitter,
* the low-impedance side
XCL1 op ep cap_cmim w=114u l=114u
XCL2 on en cap_cmim w=114u l=114u

* tracking sinks
* The VGA pair rests at ecm + 4 VBE - VCC + shift: 1.2 V at ss_cold, 0.5 V at ff_hot with no
* shift. Three HBT diodes and an NMOS diode from VCC through 5.6 kohm draw a current that is
* near zero at ss_cold and about 0.06 mA at ff_hot; 56 times that in 150 ohm lowers op/on by up
* to 0.5 V where the window would otherwise close.
XRX vcc x1 gnd rppd w=1u l=21u
XQX1 x1 x1 x2 gnd npn13G2 Nx=1
XQX2 x2 x2 x3 gnd npn13G2 Nx=1
XQX3 x3 x3 x4 gnd npn13G2 Nx=1
XMX x4 x4 gnd gnd sg13_hv_nmos w=2u l=0.5u ng=1
XMT1 dt1 x4 gnd gnd sg13_hv_nmos w=112u l=0.5u ng=14
XMT2 dt2 x4 gnd gnd sg13_hv_nmos w=112u l=0.5u ng=14
* 150 ohm drains hide the sinks' capacitance from op/on
XRT3 op dt1 gnd rppd w=4u l=2.2u
XRT4 on dt2 gnd rppd w=4u l=2.2u

* sinks, 3 mA each
* sg13_hv NMOS: the emitters span 2.0 to 2.9 V with the swing over the corners, too wide for an
* HBT's 1.6 V. 260 ohm in the drain hides the drain capacitance and keeps VDS under 2 V.
XRD1 ep d1 gnd rppd w=4u l=3.74u
XRD2 en d2 gnd rppd w=4u l=3.74u
XM1 d1 nb s1 gnd sg13_hv_nmos w=60u l=0.5u ng=6
XM2 d2 nb s2 gnd sg13_hv_nmos w=60u l=0.5u ng=6
* 100 ohm: 0.3 V of degeneration, so the 30:1 ratio rests on the rppd
XRS1 s1 gnd gnd rppd w=4u l=1.28u
XRS2 s2 gnd gnd rppd w=4u l=1.28u

* reference
* ib (100 uA) on one 2/0.5 um unit with 3 kohm
XM0 ib ib s0 gnd sg13_hv_nmos w=2u l=0.5u ng=1
XRS0 s0 gnd gnd rppd w=1u l=11.3u
* 10 kohm and 1 pF keep the drains' swing off the sinks' gates
XRG ib nb gnd rhigh w=0.5u l=3.5u
XCG nb gnd cap_cmim w=25u l=25u

* estimated wire loads, and the bypass's bottom plate over the substrate (13000 um2)
C1 op gnd 5f
C2 on gnd 5f
C3 ep gnd 100f
C4 en gnd 100f
.ends houmz_in
