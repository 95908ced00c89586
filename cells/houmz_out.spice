* houmz_out: breakdown-voltage-multiplier output stage of HOUMZ (VCCO domain, the drawn core).
* Three npn13G2 stacked a side share the 2.4 Vppd swing. Each upper base (b2x, b3x) is driven by
* an auxiliary pair stacked to the height of the base it drives (DR1); its load resistor hangs
* from a tap (t2 a follower, t3 a resistor from VCCO) and its collector capacitor C_D delays it
* to arrive in step with the main path. Split tails, resistively degenerated, mirrored from ib (DR8: BIAS feeds ib only
* while VCCO is up). Back-termination Rbt from op/on to lp/ln (the coil L2 sits in the top).
* Side a: bottom base in, output op. Side b: bottom base ip, output on (op is in phase with ip).
* DC at tt (benches/blocks/out_dc.sp, inputs at 1.58 V): bottom emitters 0.70 V (held at 0.70 V by
* the CM loop through ecm in the driver), devices 0.89 / 0.92 / 0.92 V bottom to top, outputs
* VCCO - 1.57 V (31.6 mA a side); +12.5 dB into the lines, 35 GHz with L2 = 200 pH.
* Ports: ip in op on lp ln ecm ib vcco gnd
.subckt houmz_out ip in op on lp ln ecm ib vcco gnd

* ---- main stacks: 30 mA a side, peaks of 54 mA; 30 stripes keep the peak at 1.8 mA a stripe,
*      under the knee (ikf 2.25 mA a stripe) and the card's 3 mA a stripe
* bottom pair: four units of Nx=8 a side (32 stripes), drawn ABBA ABBA for an exact common
* centroid; separate instances, since copies made with m share one mismatch draw
XQ1A1 c1a in ea gnd npn13G2 Nx=8
XQ1A2 c1a in ea gnd npn13G2 Nx=8
XQ1A3 c1a in ea gnd npn13G2 Nx=8
XQ1A4 c1a in ea gnd npn13G2 Nx=8
XQ1B1 c1b ip eb gnd npn13G2 Nx=8
XQ1B2 c1b ip eb gnd npn13G2 Nx=8
XQ1B3 c1b ip eb gnd npn13G2 Nx=8
XQ1B4 c1b ip eb gnd npn13G2 Nx=8
XQ2A c2a b2a c1a gnd npn13G2 Nx=10 m=3
XQ3A op  b3a c2a gnd npn13G2 Nx=10 m=3
XQ2B c2b b2b c1b gnd npn13G2 Nx=10 m=3
XQ3B on  b3b c2b gnd npn13G2 Nx=10 m=3

* ---- back-termination: 50 ohm, 25 um wide for 30 mA DC (rppd 1.2 mA/um); 2 x 1.4 ohm heads in the 50
XRBTA op lp gnd rppd w=25u l=4.54u
XRBTB on ln gnd rppd w=25u l=4.54u

* ---- emitter degeneration between the split tails: 7.6 ohm for about +13 dB into 25 ohm a side
*      (25 / (3.8 + 1/gm + re)); +12.5 dB simulated (out_dc, tt); 40 um wide for +-24 mA
XRE ea eb gnd rppd w=40u l=0.9u

* ---- bottom-emitter common mode for the CM loop: two equal 1 kohm taps, 2 um wide
XREA ea ecm gnd rppd w=2u l=7.4u
XREB eb ecm gnd rppd w=2u l=7.4u

* ---- tails: 30 mA each at 1.5 mA a stripe, 0.13 V across the emitter resistor (4.33 ohm)
XQTA ea tb eta gnd npn13G2 Nx=10 m=2
XQTB eb tb etb gnd npn13G2 Nx=10 m=2
XRTA eta gnd gnd rppd w=60u l=0.73u
XRTB etb gnd gnd rppd w=60u l=0.73u

* ---- reference: ib (100 uA from BIAS) on a diode with a beta helper (the tails draw 0.3 mA of base
*      current); the helper's collector hangs from t2, so the tails carry current only while VCCO
*      is up (DR8); 2.6 kohm against 4.33 ohm across the density step gives 31.6 mA (out_dc, tt)
XQR cr tb er gnd npn13G2 Nx=1
* 2.6 kohm: 0.26 V of ib, the tails' 0.13 V plus the VBE step from 0.1 to 1.5 mA a stripe
XRR er gnd gnd rppd w=1u l=9.79u
* 5 kohm: 0.5 V off the reference's collector, whose VCE would be two VBE (1.7 V) without it
XRRC ib cr gnd rppd w=1u l=19.1u
XQH ch ib tb gnd npn13G2 Nx=1
* 1 kohm: drops 0.6-0.9 mA (2 kohm pull-down plus the tails' base current, more at low beta), so
*      the helper keeps its VCE off saturation at ss (1.5 kohm left it at 0.45 V, ss_hot, VCCO 5.25 V)
XRH t2 ch gnd rppd w=1u l=3.6u
* 2 kohm pull-down: 0.5 mA keeps the helper on whatever the tails draw
XRPD tb gnd gnd rppd w=1u l=7.4u

* ---- auxiliary path to the middle bases: b2 moves (1 - 2k)/3 of the output for equal shares
*      (k = 0.15, the bottom emitters' share): 0.22 simulated at 1 GHz (out_dc, tt).
*      3 mA a side (Nx=2 at the main stack's 1.5 mA a stripe); 146 ohm between the emitters
XQX1A xa in  exa gnd npn13G2 Nx=2
XQX1B xb ip  exb gnd npn13G2 Nx=2
XRXE exa exb gnd rppd w=2u l=0.86u
XQX2A b2a b2m xa gnd npn13G2 Nx=2
XQX2B b2b b2m xb gnd npn13G2 Nx=2
* 100 ohm loads: the middle base node stays near 100 ohm for its 1 mA of charge current at 14 GHz
XRX2A t2 b2a gnd rppd w=4u l=1.27u
XRX2B t2 b2b gnd rppd w=4u l=1.27u
* tails at the main tails' density and 0.13 V drop (43 ohm), so their 3 mA tracks the 30 mA
XQTXA exa tb etxa gnd npn13G2 Nx=2
XQTXB exb tb etxb gnd npn13G2 Nx=2
XRTXA etxa gnd gnd rppd w=6u l=0.73u
XRTXB etxb gnd gnd rppd w=6u l=0.73u

* ---- auxiliary path to the top bases: b3 moves (2 - k)/3 = 0.62 of the output for equal shares,
*      0.60 simulated at 1 GHz (out_dc, tt); 7.5 mA a side (Nx=5 at 1.5 mA a stripe), 38 ohm
*      between the emitters, 80 ohm loads; two cascodes reach the top base's height
XQY1A ya1 in  eya gnd npn13G2 Nx=5
XQY1B yb1 ip  eyb gnd npn13G2 Nx=5
XRYE eya eyb gnd rppd w=6u l=0.61u
XQY2A ya2 b2m ya1 gnd npn13G2 Nx=5
XQY2B yb2 b2m yb1 gnd npn13G2 Nx=5
XQY3A b3a b3m ya2 gnd npn13G2 Nx=5
XQY3B b3b b3m yb2 gnd npn13G2 Nx=5
XRY3A t3 b3a gnd rppd w=6u l=1.6u
XRY3B t3 b3b gnd rppd w=6u l=1.6u
* tails: 7.5 mA at the main tails' density and 0.13 V drop (17 ohm)
XQTYA eya tb etya gnd npn13G2 Nx=5
XQTYB eyb tb etyb gnd npn13G2 Nx=5
XRTYA etya gnd gnd rppd w=15u l=0.73u
XRTYB etyb gnd gnd rppd w=15u l=0.73u

* ---- common modes of the upper bases, for the auxiliary cascodes' bases: 1 kohm a side (10 %
*      of the 100 ohm load's gain lost) carries their base current with 17 mV (b2m) and 13 mV (b3m)
*      of drop (out_dc, tt); 0.6 pF holds each at AC ground
XRB2A b2a b2m gnd rppd w=1u l=3.6u
XRB2B b2b b2m gnd rppd w=1u l=3.6u
XRB3A b3a b3m gnd rppd w=1u l=3.6u
XRB3B b3b b3m gnd rppd w=1u l=3.6u
XCB2M b2m gnd cap_cmim w=20u l=20u
XCB3M b3m gnd cap_cmim w=20u l=20u

* ---- taps. t3 hangs from VCCO through 41 ohm (it moves with VCCO as the outputs do, so the top device's VCE
*      stays put) and feeds the top-base loads (15 mA). t2 is a follower (QF2) whose base sits
*      half-way between VCCO and a three-VBE reference (QD1-QD3), so a change of VCCO splits
*      between the bottom and middle devices instead of landing on the bottom one alone
*      (doc/notes/out-ladder-vcco.md); t2 feeds the middle-base loads (6 mA) and the helper.
XRLT vcco t3 gnd rppd w=30u l=4.45u
* divider: 3.3 kohm each, 0.4 mA; n2 sits half-way, so t2 moves half as much as VCCO
XRD1 vcco n2 gnd rppd w=1u l=12.4u
XRD2 n2 xd gnd rppd w=1u l=12.2u
* three diodes (Nx=1 at 0.4 mA): the divider's foot, 2.4-2.6 V without VCC
XQD3 xd xd xd2 gnd npn13G2 Nx=1
XQD2 xd2 xd2 xd1 gnd npn13G2 Nx=1
XQD1 xd1 xd1 gnd gnd npn13G2 Nx=1
* follower: 7 mA at 1.75 mA a stripe (Nx=4); its collector hangs from t3 through 50 ohm (0.35 V),
*      so VCE = t3 - t2 - 0.35 V: 0.81-1.15 V over the corners at VCCO 5.25 V (vce bench; 1.50 V
*      at ff_hot straight from t3)
XQF2 cf2 n2 t2 gnd npn13G2 Nx=4
XRCF2 t3 cf2 gnd rppd w=8u l=1.27u
* 0.6 pF: the divider's node at AC ground (3.3 kohm || 3.3 kohm, corner 160 MHz)
XCN2 n2 gnd cap_cmim w=20u l=20u
* 2.8 kohm keeps the follower on (1 mA) whatever the loads draw
XRLB t2 gnd gnd rppd w=2u l=21.3u
* 1.35 pF each: the taps at AC ground for the loads' signal current (t3 is 41 ohm to VCCO)
XCT3 t3 gnd cap_cmim w=30u l=30u
XCT2 t2 gnd cap_cmim w=30u l=30u
* ---- C_D: collector capacitors that delay the auxiliary paths to arrive in step with the outputs.
*      150 fF on the middle bases, 37 fF on the top ones (their own load is already slow), chosen
*      by a sweep in out_dc at tt; with the final taps, b2/out is 0.22 at 1 GHz and 0.26 with a
*      14.7 deg lead at 14 GHz, b3/out 0.60 and 0.65 with a 9.5 deg lead (out_dc, tt)
XCD2A b2a gnd cap_cmim w=10u l=10u
XCD2B b2b gnd cap_cmim w=10u l=10u
XCD3A b3a gnd cap_cmim w=5u l=5u
XCD3B b3b gnd cap_cmim w=5u l=5u

.ends houmz_out
