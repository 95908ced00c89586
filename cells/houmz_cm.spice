* houmz_cm: slow common-mode loop amplifier. Compares ecm (OUT's bottom-emitter common mode)
* with 0.70 V and drives cm (raising cm sinks more at the VGA collectors, lowering ecm).
* Non-inverting from ecm to cm; one dominant pole at cm.
.subckt houmz_cm ecm cm ib vcc gnd
* reference: ib (100 uA) on a Nx=1 diode with 7 kohm (0.70 V) emitter rppd
XQ0 ib ib e0 gnd npn13G2 Nx=1
XR0 e0 gnd gnd rppd w=1u l=26.6u
* vref = 0.70 V at VCC = 3.3 V from a ratio of two rppd (25.8 k / 6.95 k, same width), so it
* holds under the +-10 % rppd corners (ib x rppd moved it by 70 mV); VCC's +-5 % gives +-35 mV
XRA vcc vref gnd rppd w=1u l=99.5u
XRB vref gnd gnd rppd w=1u l=26.6u
* 1.2 pF decouples vref (5.5 kohm source, corner about 25 MHz)
XCR vref gnd cap_cmim w=28u l=28u
* mirror: 100 uA into the PMOS diode; 1 kohm collector rppd trims its VCE to about 1.0 V
* (3 kohm left 0.46 V at ss_hot)
XQ1 d1 ib e1 gnd npn13G2 Nx=1
XR1 e1 gnd gnd rppd w=1u l=26.6u
XRC1 pd d1 gnd rppd w=1u l=3.58u
* PMOS diode (10 x 2u/2u) and split tails (1 x 2u/2u each): 10 uA a side
XMP0 pd pd vcc vcc sg13_hv_pmos w=2u l=2u m=10
XMPA sa pd vcc vcc sg13_hv_pmos w=2u l=2u
XMPB sb pd vcc vcc sg13_hv_pmos w=2u l=2u
* degeneration between the split sources: 200 kohm rhigh sets gm to about 5 uS, so that 2.4 pF
* at cm gives a unity-gain frequency of 0.11-0.67 MHz over the corners
XRDG sa sb gnd rhigh w=0.5u l=62u
* input pair: long sg13_hv PMOS (2u/2u) at 10 uA; gates at 0.70 V, bodies at vcc
XMP2 x ecm sa vcc sg13_hv_pmos w=2u l=2u
XMP3 cm vref sb vcc sg13_hv_pmos w=2u l=2u
* NMOS mirror load, 4u/8u: long for output resistance (2u/2u gave a DC return of only 25 dB)
XMN1 x x gnd gnd sg13_hv_nmos w=4u l=8u
XMN2 cm x gnd gnd sg13_hv_nmos w=4u l=8u
* dominant pole: 2.4 pF at cm (unity gain near 0.4 MHz at tt)
XCI cm gnd cap_cmim w=40u l=40u
.ends houmz_cm
