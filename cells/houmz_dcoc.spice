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
* ---- followers, 100 uA a side at tt: eight Nx=1 devices in parallel cut the one-device VBE
* mismatch by sqrt(8) (the kit draws 10 % area sigma for each instance, whatever its Nx)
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
XQFP5 cfp  bp   ep   gnd  npn13G2 Nx=1
XQFP6 cfp  bp   ep   gnd  npn13G2 Nx=1
XQFP7 cfp  bp   ep   gnd  npn13G2 Nx=1
XQFP8 cfp  bp   ep   gnd  npn13G2 Nx=1
XQFN1 cfn  bn   en   gnd  npn13G2 Nx=1
XQFN2 cfn  bn   en   gnd  npn13G2 Nx=1
XQFN3 cfn  bn   en   gnd  npn13G2 Nx=1
XQFN4 cfn  bn   en   gnd  npn13G2 Nx=1
XQFN5 cfn  bn   en   gnd  npn13G2 Nx=1
XQFN6 cfn  bn   en   gnd  npn13G2 Nx=1
XQFN7 cfn  bn   en   gnd  npn13G2 Nx=1
XQFN8 cfn  bn   en   gnd  npn13G2 Nx=1
* sinks: rppd 27.4 kohm, the collector feed's material, so the feed's drop tracks Ve; needs no
* bias, so with VCC down the emitters (and the gates behind them) stay at sp - VBE.
* Each is split 28:78 squares, a tap at 0.736 of Ve, for the gates: they follow the outputs
* from VCCO while MN1/2's drains hang from VCC, and on Ve itself VDS fell to 0.04 V with VCCO
* 5.25 V and VCC 3.135 V at ff, 95 C (triode, offset-loop return 0.28 to 0.80). From the taps
* VDS is 0.43 V there and 0.48 to 1.30 V over the rest of the crossed grid (operating points of
* the loop deck). 3 um wide: the tap's ratio mismatch lands on the output as a share of Ve; a
* 1 um wide tap at 0.772 took DCOC's own offset (dcoc_offset, ff_hot, 30 samples) from 1.94 to
* 3.93 mV sigma; 3 um with eight followers gives 2.37 mV
XRNAP ep   ep2  gnd  rppd w=3u l=84u
XRNBP ep2  gnd  gnd  rppd w=3u l=234u
XRNAN en   en2  gnd  rppd w=3u l=84u
XRNBN en2  gnd  gnd  rppd w=3u l=234u
*
* ---- low-pass, the dominant pole: 600 kohm rhigh a side from the taps into 7.35 pF across
* the sides (14.2 kHz at tt, dcoc_port); the gates draw no DC, so no offset from it
XRLPP ep2  gp   gnd  rhigh w=0.5u l=203u
XRLPN en2  gn   gnd  rhigh w=0.5u l=203u
XCLP  gp   gn   cap_cmim w=70u l=70u
*
* ---- VCC-down clamps: with VCC at 0 V the followers still run from VCCO and would lift the gates
* to 2.0 V over the drains (tt). A p+/nwell diode from each gate to VCC holds them at 0.97 V (tt,
* dcoc_rails). Smallest drawn size: in operation it sits 0.65 to 1.64 V reverse biased over the
* crossed grid, and with VCCO down it takes the whole VCC rail in reverse, far under its 12 V
* breakdown, which an HBT's emitter junction would not stand
XDGP  gp   vcc  dpantenna l=0.78u w=0.78u
XDGN  gn   vcc  dpantenna l=0.78u w=0.78u
* VCCO-down clamps: with VCCO at 0 V the followers are off, the gates fall to 0 V and the loads
* pull the drains to VCC, the whole rail across MN1/2's VDS and VGD. A diode from each drain to
* its gate lifts the gate until the pair conducts, so the drains sit at 2.12 V (tt, dcoc_rails).
* It goes to the gate, not the tap: the tap's 20 kohm would sink its current. In operation it
* runs from 0.50 V reverse to 0.32 V forward over the crossed grid, with at most 5 uV across
* the rhigh
XDDP  d1   gp   dpantenna l=0.78u w=0.78u
XDDN  d2   gn   dpantenna l=0.78u w=0.78u
*
* ---- first stage: sg13_hv NMOS pair, 100 uA a side; 320/1 um (320 um2, kit Vth sigma
* 7 mV um / sqrt(320) = 0.39 mV), towards weak inversion for more gm per current
XMN1  d1   gp   s1   gnd  sg13_hv_nmos w=320u l=1u ng=32
XMN2  d2   gn   s1   gnd  sg13_hv_nmos w=320u l=1u ng=32
* loads 12.5 kohm (1.25 V): with the wider pair they win back the tap's 0.736 (dcoc_loop: return
* 34.0 at tt and 27.1 at ff_hot, against 30.0 and 24.2 on Ve with 160/1 um and 10 kohm); drains
* 1.77..2.36 V over the crossed grid, which leaves the output pair's tail 0.39 V of VDS at
* ss_hot and MN1/2 saturated from the taps at either end of both rails
XRD1  vcc  d1   gnd  rppd w=2u l=96.5u
XRD2  vcc  d2   gnd  rppd w=2u l=96.5u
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
* 60 ohm a side: with the first stage, sets the loop return near 34 at tt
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
