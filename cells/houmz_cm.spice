* houmz_cm: common-mode loop amplifier
.subckt houmz_cm ecm cm ib vcc vcco gnd

* reference diode: ib on a Nx=1 device with 7 kohm (0.70 V) under it
XQ0 ib ib e0 gnd npn13G2 Nx=1
XR0 e0 gnd gnd rppd w=1u l=26.6u

* target: 0.068 VCCO + 0.103 VCC (0.68 V) from rppd of one width (81.8 kohm from VCCO, 54 kohm from
* VCC, 6.7 kohm under vref). ecm follows VCCO, which sets OUT's stack, by half of what a VCCO-only
* target would: VCC's share keeps the VGA's loads in range at VCC 3.135 V with VCCO 5.25 V, where
* 0.14 VCCO left the loop railed (fe_cm, ss at 0 C)
XRA vcco vref gnd rppd w=1u l=313u
XRC vcc vref gnd rppd w=1u l=207u
XRB vref gnd gnd rppd w=1u l=25.8u
* voff, 0.3 VCCO, tells that VCCO is up
XRO1 vcco voff gnd rhigh w=0.5u l=128u
XRO2 voff gnd gnd rhigh w=0.5u l=55u
* 1.2 pF: vref's corner near 25 MHz
XCR vref gnd cap_cmim w=28u l=28u

* 100 uA into the PMOS diode; 1 kohm trims the mirror's VCE to about 1.0 V (3 kohm left 0.46 V,
* ss_hot)
XQ1 d1 ib e1 gnd npn13G2 Nx=1
XR1 e1 gnd gnd rppd w=1u l=26.6u
XRC1 pd d1 gnd rppd w=1u l=3.58u

* PMOS diode, 10 x 2u/2u, and split tails of 10 uA a side
XMP0 pd pd vcc vcc sg13_hv_pmos w=2u l=2u m=10
XMPA sa pd vcc vcc sg13_hv_pmos w=2u l=2u
XMPB sb pd vcc vcc sg13_hv_pmos w=2u l=2u
* 200 kohm rhigh: gm of about 5 uS, for a unity-gain frequency of 0.11-0.67 MHz with 2.4 pF
XRDG sa sb gnd rhigh w=0.5u l=62u

* input pair, non-inverting from ecm to cm
XMP2 x ecm sa vcc sg13_hv_pmos w=2u l=2u
XMP3 cm vref sb vcc sg13_hv_pmos w=2u l=2u

* mirror load, 4u/8u: long for output resistance (2u/2u gave a DC return of 25 dB)
XMN1 x x gnd gnd sg13_hv_nmos w=4u l=8u
XMN2 cm x gnd gnd sg13_hv_nmos w=4u l=8u

* dominant pole: 2.4 pF, 0.84 pF of it to VCC. A VCC ramp then drags cm to about 0.35 VCC, within
* its settled 0.25 to 0.4 VCC. With all of it to gnd, cm stayed near 0 V while the loop slewed and
* BUF's sinks reached 1.81 V (ff_hot, 1 us ramp)
XCIV cm vcc cap_cmim w=23.7u l=23.7u
XCI cm gnd cap_cmim w=32.3u l=32.3u

* VCCO down: with vref at 0 V the loop would drive the VGA's sinks to their limit, so MOFF holds
* cm until VCCO passes about 2 V. goff is 0.7 VCC at most, which keeps MI's VDS under 2.5 V.
* MOFF holds cm at chold, 0.3 VCC, inside cm's settled 0.21 to 0.44 VCC over the crossed grid: at
* 0 V the VGA's sinks were off, its outputs rose to VCC less the pair's drop, and BUF's sinks
* reached 1.893 V in a VCC ramp with VCCO at 0 V (ff_hot, make rail-ramp on 95efe3f). 50 uA divider, 14 kohm
* behind it against the amplifier's 10 uA; MOFF 10/1 um to pass it (fe_cm at tt, VCCO 0 V: cm
* 1.03 V). In operation goff is at 0 V and MOFF is off, with cm and chold both near 1 V
XRU1 vcc goff gnd rhigh w=0.5u l=36.8u
XRU2 goff gnd gnd rhigh w=0.5u l=86.4u
XMI goff voff gnd gnd sg13_hv_nmos w=2u l=1u
XMOFF cm goff chold gnd sg13_hv_nmos w=10u l=1u
XRH1 vcc chold gnd rhigh w=1u l=34u
XRH2 chold gnd gnd rhigh w=1u l=14.6u

.ends houmz_cm
