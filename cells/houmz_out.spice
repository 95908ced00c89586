* houmz_out: stacked output stage
.subckt houmz_out ip in op on lp ln ecm ib vcco gnd

* bottom pair: 54 mA peaks over 32 stripes stay at 1.7 mA a stripe, under the knee; four Nx=8
* units a side for an ABBA ABBA common centroid, separate instances so that each draws its own
* mismatch
XQ1A1 c1a in ea gnd npn13G2 Nx=8
XQ1A2 c1a in ea gnd npn13G2 Nx=8
XQ1A3 c1a in ea gnd npn13G2 Nx=8
XQ1A4 c1a in ea gnd npn13G2 Nx=8
XQ1B1 c1b ip eb gnd npn13G2 Nx=8
XQ1B2 c1b ip eb gnd npn13G2 Nx=8
XQ1B3 c1b ip eb gnd npn13G2 Nx=8
XQ1B4 c1b ip eb gnd npn13G2 Nx=8

* middle and top devices: 30 stripes, 1.8 mA a stripe at the peak
XQ2A c2a b2a c1a gnd npn13G2 Nx=10 m=3
XQ3A op  b3a c2a gnd npn13G2 Nx=10 m=3
XQ2B c2b b2b c1b gnd npn13G2 Nx=10 m=3
XQ3B on  b3b c2b gnd npn13G2 Nx=10 m=3

* back-termination, 50 ohm; 27 um wide for 32 mA DC at 1.2 mA/um
XRBTA op lp gnd rppd w=27u l=4.90u
XRBTB on ln gnd rppd w=27u l=4.90u

* emitter degeneration, 5.9 ohm: the bottom pair takes 32 of the 41 stripes on ea and eb, so
* this keeps its share of the current at +12.6 dB into 25 ohm a side
XRE ea eb gnd rppd w=51.3u l=0.9u

* bottom-emitter common mode
XREA ea ecm gnd rppd w=2u l=7.4u
XREB eb ecm gnd rppd w=2u l=7.4u
* 6.6 kohm under ecm: the CM loop holds ecm, so ea and eb sit 7.6 % (50 mV) above it, which the
* tails need at the low instant of the bottom emitters
XRECM ecm gnd gnd rppd w=1u l=25u

* tails: 41 mA each (32 for the bottom pair, 9 for the auxiliary inputs), 1.4 mA a stripe;
* 1.7 ohm (70 mV) keeps their VCE off the knee at the low instant of the bottom emitters
XQTA ea tb eta gnd npn13G2 Nx=10 m=3
XQTB eb tb etb gnd npn13G2 Nx=10 m=3
XRTA eta gnd gnd rppd w=117.6u l=0.5u
XRTB etb gnd gnd rppd w=117.6u l=0.5u

* tail reference
XQR cr tb er gnd npn13G2 Nx=1
* 0.74 kohm rsil in series with 1.07 kohm rppd: the rsil's temperature coefficient cancels the
* rising VBE difference between reference and tails, so the tails hold 32 mA within 1.2 % from
* 0 to 95 C (an rppd-only reference gave 29.3 mA at ss_hot and 32.3 mA at ss_cold); 1.07 kohm
* sets the bottom pair's 32 mA on the tails' lower density
XRRS er er2 gnd rsil w=0.5u l=52u
XRR er2 gnd gnd rppd w=1u l=3.85u
* 5 kohm: keeps the reference's VCE off two VBE
XRRC ib cr gnd rppd w=1u l=19.1u
XQH ch ib tb gnd npn13G2 Nx=1
* 1.2 kohm: the helper's VCE stays within 0.59 to 1.44 V over the corners and rails
XRH t2 ch gnd rppd w=1u l=4.3u
* 2 kohm: 0.5 mA keeps the helper on
XRPD tb gnd gnd rppd w=1u l=7.4u
* 6.6 kohm across QH to RPD: while ib is still off it holds QH's VCE to 0.6 of t2 (t2 is near
* 1.7 V when BIAS starts ib during a VCCO ramp). In operation it carries at most 0.22 mA of the
* 0.6 mA that tb draws, so QH stays on and RH's drop, and with it QH's VCE, does not change
XRHT ch tb gnd rppd w=1u l=25u

* auxiliary inputs on the bottom pair's own emitters: each carries its stripes' share of the
* bottom pair's current (2 and 7 of 32 stripes), so the upper bases follow the output current
* itself, and no auxiliary tail sits under an emitter that follows the whole input
XQX1A xa in  ea gnd npn13G2 Nx=2
XQX1B xb ip  eb gnd npn13G2 Nx=2
XQY1A ya1 in  ea gnd npn13G2 Nx=7
XQY1B yb1 ip  eb gnd npn13G2 Nx=7

* auxiliary path to the middle bases: 2 mA a side
XQX2A b2a b2m xa gnd npn13G2 Nx=2
XQX2B b2b b2m xb gnd npn13G2 Nx=2
* 49 ohm: b2 moves 0.12 of the output, less than the share's 0.23, because Q2's VBE grows by
* about 0.1 V from 6 to 54 mA
XRX2A t2x b2a gnd rppd w=6u l=0.85u
XRX2B t2x b2b gnd rppd w=6u l=0.85u
* 31 ohm carries both sides' 4 mA and no differential current: it sets b2's level alone
XRX2C t2 t2x gnd rppd w=7u l=0.565u

* auxiliary path to the top bases: 7 mA a side
XQY2A ya2 b2m ya1 gnd npn13G2 Nx=7
XQY2B yb2 b2m yb1 gnd npn13G2 Nx=7
XQY3A b3a b3m ya2 gnd npn13G2 Nx=5
XQY3B b3b b3m yb2 gnd npn13G2 Nx=5
* 58 ohm, 7 um wide for 7 mA: b3 moves 0.48 of the output against the share's 0.62, for Q3's
* VBE as above
XRY3A t3y b3a gnd rppd w=7u l=1.29u
XRY3B t3y b3b gnd rppd w=7u l=1.29u
* 15 ohm rsil common to both sides' 14 mA: b3's level. Its 3100 ppm/K lowers its drop by 70 mV
* from 95 to 0 C, so b3 rises with the top devices' VBE and Q2 and Q3 keep their share cold
XRY3C t3 t3y gnd rsil w=14u l=28u

* upper-base common modes for the cascode bases
XRB2A b2a b2m gnd rppd w=1u l=3.6u
XRB2B b2b b2m gnd rppd w=1u l=3.6u
XRB3A b3a b3m gnd rppd w=1u l=3.6u
XRB3B b3b b3m gnd rppd w=1u l=3.6u
* 15.7 kohm: pulls b3m under the top bases' common mode, which lifts the top cascodes' VCE off
* the knee on low symbols
XRB3D b3m gnd gnd rppd w=1u l=60u
XCB2M b2m gnd cap_cmim w=20u l=20u
XCB3M b3m gnd cap_cmim w=20u l=20u

* top tap: 21 ohm from VCCO, 36 um wide for 42 mA, and 222 ohm to ground (18 mA). The pull-down
* makes t3 follow 0.9 of VCCO and takes part of its drop off the rppd tolerance, so the top
* device shares the rail's and Rbt's changes with the lower two
XRLT vcco t3 gnd rppd w=36u l=2.58u
XRPT t3 gnd gnd rppd w=20u l=16.8u
XCT3 t3 gnd cap_cmim w=30u l=30u

* middle tap: follower from half-way between VCCO and three VBE
XRD1 vcco n2 gnd rppd w=1u l=12.4u
XRD2 n2 xd gnd rppd w=1u l=12.2u
XQD3 xd xd xd2 gnd npn13G2 Nx=1
XQD2 xd2 xd2 xd1 gnd npn13G2 Nx=1
XQD1 xd1 xd1 gnd gnd npn13G2 Nx=1
XCN2 n2 gnd cap_cmim w=20u l=20u
* 6 mA at 1.5 mA a stripe; the collector's 50 ohm keeps its VCE under 1.3 V
XQF2 cf2 n2 t2 gnd npn13G2 Nx=4
XRCF2 t3 cf2 gnd rppd w=8u l=1.27u
* 2.8 kohm: 1 mA keeps the follower on
XRLB t2 gnd gnd rppd w=2u l=21.3u
XCT2 t2 gnd cap_cmim w=30u l=30u

* collector capacitors: 0.46 pF on the middle bases and 0.1 pF on the top ones bring both within
* 7.5 deg of the outputs at 14 GHz over the five corners
XCD2A b2a gnd cap_cmim w=17.5u l=17.5u
XCD2B b2b gnd cap_cmim w=17.5u l=17.5u
XCD3A b3a gnd cap_cmim w=8u l=8u
XCD3B b3b gnd cap_cmim w=8u l=8u

* output lift: 3.3 mA into each output from VCCO at 4.75 V (4.5 mA at 5.25 V) raises both outputs
* by 0.16 to 0.21 V, which the stack needs at VCCO 4.75 V. The reference is VCCO less one VSG over
* 6 kohm rppd, Rbt's material, so the lift holds over the rppd corners
XMPD pg pg vcco vcco sg13_hv_pmos w=10u l=0.5u
XRINJ pg gnd gnd rppd w=1u l=22.8u
* 80 um, 8 fingers: 1:8 of the reference; 0.95 V of VSD is left at the high output at VCCO 4.75 V
XMPA op pg vcco vcco sg13_hv_pmos w=80u l=0.5u ng=8
XMPB on pg vcco vcco sg13_hv_pmos w=80u l=0.5u ng=8

* VCC-down clamp: with no bias on ib, MCL lets go of kcl, and the MOS diode MCD lifts ecm to 1.1 to
* 1.25 V over the corners, which shares the stack's voltage while OUT has no current. 12.6 kohm
* rppd (0.2 mA) tracks RECM. In operation MCL holds kcl under 0.35 V, so MCD sits 0.4 V reverse
* biased; a MOS rather than an HBT diode, whose reverse VCE would count in vce_min_out
XRCL vcco kcl gnd rppd w=0.5u l=26u
XMCD kcl kcl ecm gnd sg13_hv_nmos w=10u l=1u
* 10/1 um: kcl under 0.35 V at 0.2 mA with ib at 1.7 V
XMCL kcl ib gnd gnd sg13_hv_nmos w=10u l=1u

* middle collectors to ground, 38 kohm: with the stack off they pull c2 one VBE under b3, which
* takes Q2's share down to t3 - t2 less 0.3 V; 70 uA in operation is 0.2 % of Q3's current
XRL2A c2a gnd gnd rhigh w=0.5u l=14u
XRL2B c2b gnd gnd rhigh w=0.5u l=14u

.ends houmz_out
