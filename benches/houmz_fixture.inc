* HOUMZ bench fixture, included by every whole-driver deck.
* Rails from the corner ({vdd} is VCC, {vcco} is VCCO), the 100 uA bias reference, 50 ohm
* sources whose EMF sits at the pads' own level (VCC) and carries amp x the normalised pattern
* on node pat (+-1 full scale, so V3 - V0 of the EMF is 2 x amp), and 50 ohm lines (benches/houmz_line.inc) into a
* 100 ohm differential termination (tp, tn). The deck defines the pattern source on pat and
* the parameters amp and vgcv.
.include benches/houmz_line.inc
VCC vcc 0 {vdd}
VCCO vcco 0 {vcco}
VGC vgc 0 {vgcv}
IREF vcc iref 100u
ESP emfp vcc pat 0 {amp/2}
ESN emfn vcc pat 0 {-amp/2}
RSP emfp inp 50
RSN emfn inn 50
XDUT inp inn outp outn vgc iref vcc vcco 0 houmz_top
XTLP outp tp houmz_line50
XTLN outn tn houmz_line50
RTERM tp tn 100
