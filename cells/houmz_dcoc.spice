* houmz_dcoc: offset loop
.subckt houmz_dcoc sp sn cp cn ib vcc vcco gnd

* sp above sn makes cp sink more than cn, which pulls IN's op down: negative feedback

* ---- bias: ib (100 uA from BIAS) -> npn diode -> PMOS reference -> sg13_hv NMOS sink line nb
* ib lands on a Nx=1 diode with 1.5 kohm (0.15 V): the pin sits at 0.94 V (tt)
XQB0  ib   ib   eb0  gnd npn13G2 Nx=1
XRB0  eb0  gnd  gnd  rppd w=2u l=11.4u
* 1:1 copy into the PMOS reference
XQB1  cb1  ib   eb1  gnd npn13G2 Nx=1
XRB1  eb1  gnd  gnd  rppd w=2u l=11.4u
* 7 kohm drops 0.7 V: XQB1's VCE 0.89..1.52 V over the corners
XRB2  pb0  cb1  gnd  rppd w=1u l=26.7u
* PMOS reference diode (also the unit of the output's common-mode sources) and its 1:1 copy
* into the NMOS reference
XMPB0 pb0  pb0  vcc  vcc  sg13_hv_pmos w=40u l=2u ng=4
XMPB1 nb   pb0  vcc  vcc  sg13_hv_pmos w=40u l=2u ng=4
* NMOS reference diode, the unit (40/2 um, 2 kohm, 100 uA) of both tails; W/L 20 keeps the
* overdrive low: the 1 mA tail keeps 0.61 V across it at ss_hot
XMNB0 nb   nb   sb0  gnd  sg13_hv_nmos w=40u l=2u ng=4
XRNB0 sb0  gnd  gnd  rppd w=1u l=7.4u
*
* ---- pre-filter: 16 kohm rhigh and 1.0 pF; keeps the 28 GBd swing off the followers
XRPFP sp   bp   gnd  rhigh w=1u l=11.2u
XRPFN sn   bn   gnd  rhigh w=1u l=11.2u
XCPFP bp   gnd  cap_cmim w=25.8u l=25.8u
XCPFN bn   gnd  cap_cmim w=25.8u l=25.8u
*
* ---- followers, 100 uA a side at tt: four Nx=1 devices in parallel halve the one-device VBE
* mismatch (the kit draws 10 % area sigma for each instance, whatever its Nx)
* collector fed by two 9.1 kohm rppd, one from VCCO and one from the output: VCE is about half
* of Rbt's drop plus VBE less 0.45 V, so it follows VCCO - output at half rate. A feed from VCCO
* alone put the whole gap on VCE, 2.02 V at ss_cold while the stack was saturated in a VCCO ramp
XRCFP vcco cfp  gnd  rppd w=1u l=35u
XRCFN vcco cfn  gnd  rppd w=1u l=35u
XRCOP sp   cfp  gnd  rppd w=1u l=35u
XRCON sn   cfn  gnd  rppd w=1u l=35u
XQFP1 cfp  bp   ep   gnd  npn13G2 Nx=1
XQFP2 cfp  bp   ep   gnd  npn13G2 Nx=1
XQFP3 cfp  bp   ep   gnd  npn13G2 Nx=1
XQFP4 cfp  bp   ep   gnd  npn13G2 Nx=1
XQFN1 cfn  bn   en   gnd  npn13G2 Nx=1
XQFN2 cfn  bn   en   gnd  npn13G2 Nx=1
XQFN3 cfn  bn   en   gnd  npn13G2 Nx=1
XQFN4 cfn  bn   en   gnd  npn13G2 Nx=1
* sinks: rppd 27.4 kohm, the collector feed's material, so the feed's drop tracks Ve; needs no
* bias, so with VCC down the emitters (and the gates behind them) stay at sp - VBE
XRNFP ep   gnd  gnd  rppd w=1u l=106u
XRNFN en   gnd  gnd  rppd w=1u l=106u
*
* ---- low-pass, the dominant pole: 600 kohm rhigh a side into 7.35 pF across the sides
* (15.4 kHz at tt, 10.6 kHz ss_cold, 26.7 kHz ff_hot); the gates draw no DC, so no offset from it
XRLPP ep   gp   gnd  rhigh w=0.5u l=203u
XRLPN en   gn   gnd  rhigh w=0.5u l=203u
XCLP  gp   gn   cap_cmim w=70u l=70u
*
* ---- VCC-down clamps: with VCC at 0 V the followers still run from VCCO and would lift the gates
* to 3.7 V over the drains. A p+/nwell diode from each gate to VCC holds them near 1.2 V (5 uA
* through the rhigh). Smallest drawn size: in operation it sits 0.47 to 0.75 V reverse biased
* (tt, ff_hot, ss_cold), and with VCCO down it takes the whole VCC rail in reverse, far under
* its 12 V breakdown, which an HBT's emitter junction would not stand
XDGP  gp   vcc  dpantenna l=0.78u w=0.78u
XDGN  gn   vcc  dpantenna l=0.78u w=0.78u
* VCCO-down clamps: with VCCO at 0 V the followers are off, the gates fall to 0 V and the loads
* pull the drains to VCC, the whole rail across MN1/2's VDS and VGD. A diode from each drain to
* its gate lifts the gate until the pair conducts, so the drains sit near VCC - 1 V. In
* operation the drains sit 0.29 V (ff_hot) to 0.33 V (ss_cold) under the gates, reverse biased
XDDP  d1   gp   dpantenna l=0.78u w=0.78u
XDDN  d2   gn   dpantenna l=0.78u w=0.78u
*
* ---- first stage: sg13_hv NMOS pair, 100 uA a side; 160/1 um (160 um2, kit Vth sigma
* 7 mV um / sqrt(160) = 0.55 mV) and moderate inversion (gm 1.4 mS at tt)
XMN1  d1   gp   s1   gnd  sg13_hv_nmos w=160u l=1u ng=16
XMN2  d2   gn   s1   gnd  sg13_hv_nmos w=160u l=1u ng=16
* loads 10 kohm (1.0 V): gain about 12; drains 2.05..2.57 V over the corners, low enough for the
* output pair's tail and high enough for MN1/2 with VCCO at 4.75 or 5.25 V (loop gain >= 20)
XRD1  vcc  d1   gnd  rppd w=2u l=77u
XRD2  vcc  d2   gnd  rppd w=2u l=77u
* tail 200 uA: two units
XMNT1 s1   nb   st1  gnd  sg13_hv_nmos w=80u l=2u ng=8
XRNT1 st1  gnd  gnd  rppd w=2u l=7.6u
*
* ---- output stage: degenerated sg13_hv NMOS pair, 1 mA tail. Crossed: d2 (high when sp is high)
* drives cp's sink. 40/0.5 um: small drain
XMO1  oc1  d1   so1  gnd  sg13_hv_nmos w=40u l=0.5u ng=8
XMO2  oc2  d2   so2  gnd  sg13_hv_nmos w=40u l=0.5u ng=8
* common-mode sources: five PMOS units (0.5 mA) into each drain return the pair's quiescent
* current, so at rest only 6-13 uA flows in cp/cn (13 uA x IN's 67 ohm level shift: under 1 mV)
XMC1  oc1  pb0  vcc  vcc  sg13_hv_pmos w=200u l=2u ng=20
XMC2  oc2  pb0  vcc  vcc  sg13_hv_pmos w=200u l=2u ng=20
* 2 kohm in each output keeps the drains' capacitance off cp/cn (in the 28 GBd path); it carries
* only the correction current
XRO1  cn   oc1  gnd  rppd w=2u l=15.2u
XRO2  cp   oc2  gnd  rppd w=2u l=15.2u
* 60 ohm a side: sets the loop gain near 30 at tt
XRS1  so1  so   gnd  rppd w=4u l=0.8u
XRS2  so2  so   gnd  rppd w=4u l=0.8u
* tail 1 mA: ten units
XMNT2 so   nb   st2  gnd  sg13_hv_nmos w=400u l=2u ng=40
XRNT2 st2  gnd  gnd  rppd w=10u l=7.6u
*
* estimated wire loads
C1 cp gnd 10f
C2 cn gnd 10f
C3 sp gnd 5f
C4 sn gnd 5f
.ends houmz_dcoc
