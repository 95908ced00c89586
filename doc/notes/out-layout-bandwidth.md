# OUT: the first drawn layout costs bandwidth

Symptom: with the output stage extracted (capacitance only), the whole driver's ac bench at tt
gives a 3 dB bandwidth of 30.42 GHz against 35.78 GHz on the schematic, and its peaking falls
from 0.26 dB to none; the 1 GHz gain is 22.76 dB in both. OUT alone (out_gain, extracted)
reaches 23.9 GHz at tt and 17.4 GHz at ss_hot, against 33.4 and 23.7 GHz on the schematic, while
its 1 GHz gain is unchanged (12.76 dB at tt, 11.92 dB at ss_hot). S11 does not move (-17.80 dB,
s11 bench, tt).

Cause: the first layout (layout/houmz_out.py as first committed on the layout branch) brings
every auxiliary, reference and ladder net to a periphery row through one channel of Metal5
tracks, about 480 um wide. The auxiliary paths to the upper bases (b2a, b3a and their
cascodes), the degeneration taps and the cross-coupled emitter resistors RXE and RYE carry
100 to 300 um of wire each, and b2a and b3a reach the main stack by lanes at its sides. The
upper bases then lag the outputs, and their collector capacitors C_D were tuned without this
load.

Fix: not made yet. Place each side's auxiliary pairs beside the main stack at the height of the
base they drive, so b2a and b3a stay short, and keep RXE and RYE between the two sides' pairs;
then retune C_D on the extracted netlist.
