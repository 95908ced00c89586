# OUT: the first drawn layout costs bandwidth

Symptom: with the output stage extracted (capacitance only), the whole driver's ac bench at tt
gave a 3 dB bandwidth of 30.42 GHz against 35.78 GHz on the schematic, and its peaking fell
from 0.26 dB to none; the 1 GHz gain was 22.76 dB in both. OUT alone (out_gain, extracted)
reached 23.9 GHz at tt and 17.4 GHz at ss_hot, against 33.4 and 23.7 GHz on the schematic, while
its 1 GHz gain was unchanged (12.76 dB at tt, 11.92 dB at ss_hot). S11 did not move (-17.80 dB,
s11 bench, tt). These figures are for the schematic before d7e0fa3.

With the schematic of 9f23d53 (larger C_D, new taps, tails at 70 mV) drawn on the same
floorplan, the loss is smaller but still above the aim of 15 % at ss_hot:

| run | corner | schematic | extracted |
|---|---|---|---|
| out_gain, bandwidth | tt | 42.2 GHz | 32.5 GHz |
| out_gain, bandwidth | ss_hot | 31.7 GHz | 23.9 GHz |
| out_gain, bandwidth | ff_cold | 51.7 GHz | 39.4 GHz |
| out_gain, 1 GHz gain | ss_hot | 12.04 dB | 12.04 dB |
| ac (whole driver), bandwidth | tt | 41.3 GHz | 35.6 GHz |
| ac (whole driver), bandwidth | ss_hot | 29.2 GHz | 25.1 GHz |

The 1 GHz gain moves by less than 0.01 dB in every run.

Cause: the floorplan brings every auxiliary, reference and ladder net to a periphery row through
one channel of Metal5 tracks, about 480 um wide. The extracted netlist puts 107 to 120 fF of
wiring on each upper base (b2a, b2b, b3a, b3b), against the 100 fF of C_D on the top bases, so the
top bases lag the outputs. The wiring on c1a, c1b, ea and eb (200 to 270 fF) sits on nodes of a
few ohms and costs little.

Fix: the periphery was redrawn. Each side now has a column just outside its end dummy, with
the X chain next to the stack, a bundle of Metal5 lanes, and the Y chain outside it. QX2 and QY3
sit with their collectors on the b2 and b3 rails, the loads, RB2, RB3 and C_D sit between the
column and the stack, and only the reference, helper, ladder, RXE and RYE remain in a short
bottom row. The block shrank from 547.3 x 321.2 um to 298.8 x 201.1 um (60,095 um2).

The upper bases now carry about half the wiring, but the bandwidth did not follow:

| net | first cut | redrawn |
|---|---|---|
| b2a, b2b | 119 to 123 fF | 51 fF |
| b3a, b3b | 126 to 129 fF | 61 fF |
| c1a | 221 fF | 222 fF |
| ea | 253 fF | 225 fF |

| run (schematic 9f23d53) | corner | schematic | extracted |
|---|---|---|---|
| out_gain, bandwidth | tt | 42.2 GHz | 33.0 GHz |
| out_gain, bandwidth | ss_hot | 31.7 GHz | 24.3 GHz |
| out_gain, bandwidth | ff_cold | 51.7 GHz | 40.2 GHz |
| out_gain, 1 GHz gain | ss_hot | 12.04 dB | 12.04 dB |
| ac (whole driver), bandwidth | ss_hot | 29.2 GHz | 25.3 GHz |

The loss at ss_hot is still 23 % for OUT alone and 13 % for the whole driver. Of the 61 fF left on b3a, 36 fF couples to c2a, where the b3
rail runs under the Metal4 plate that joins the middle collectors to the top emitters inside the
stack. The upper-base wiring is therefore not the main cause; the stack's own tracks (c1a, c1b,
ea, eb at 200 to 270 fF, and the b3 rail under the c2 plate) are the next place to look. They
were not changed in this redraw.
