# OUT's bias over the rails, process and passives

## Failure

The output stage met its rows at the five corners but not over the space the specification
allows. At ss with wcs passives and 95 C, VCC 3.465 V and VCCO 4.75 V, the bottom pair reached
0.467 V (vce deck, row limit 0.52 V). With fast transistors and slow passives the smallest VCE
was 0.363 V, and with slow transistors and fast passives the swing stopped near 2.33 Vppd.

## Causes

- ecm's target was 0.212 VCC, while the stack above the bottom pair hangs from VCCO, so VCC up
  with VCCO down squeezed the bottom pair.
- The tails copied 100 uA through a reference at a thirteenth of their current density over
  70 mV of degeneration, so the VBE step between the two set the current: 20 % apart when the
  HBT and the passives were skewed.
- t3 was a 0.9 ratio of VCCO made by a 222 ohm pull-down (79 mW), so the outputs' rppd moves
  (Rbt drops 1.34 to 1.67 V) all landed on the top device.

## Fix

- Tails: ib_out is 1.4 mA (BIAS's copy scaled by 14), QR is one stripe at the tails' own density
  over an rppd of RT's length, and the tails copy it by the resistor ratio. out_dc gives 41.5 to
  43.1 mA over the five corners and the grid (42.15 mA at tt), within 2.3 % of typical.
- ecm's target is 0.068 VCCO + 0.103 VCC. A VCCO-only target (0.14 VCCO) railed the CM loop at
  ss, 0 C, VCC 3.135 V, VCCO 5.25 V (fe_cm: ecm 0.711 V against 0.735 V, cm at 0.49 V, no unity
  crossing): the VGA's loads carry the pair's 7 mA a side at the least, so the collectors cannot
  rise further. With the mixed target the same case holds ecm at 0.694 V with 96 degrees. With
  VCCO at 0 V an NMOS released by 0.3 VCCO held cm at 23 mV, so the loop no longer drives the
  sinks to their limit (fe_cm at tt with VCCO 0 V). It now holds cm at 0.3 VCC
  (cm-hold-vcco-down.md).
- Top tap: 35 ohm from VCCO with no pull-down. Every current it carries is a fixed ratio of the
  tails, so b3 falls from VCCO in rppd as the outputs fall through Rbt. The driver's power at tt
  is 603.2 mW against 683.6 mW (power row of the CI run of fcb4c1c, schematic front end, OUT
  extracted).
- Middle tap: QF2's base sits 0.4 of the way from four diodes to t3. The diodes get 1 mA more
  from the lift's reference; fed from t3 alone their current fell by a third at the ss corners
  (0.75 mA against 1.32 mA at ff_hot) and their VBE with it.
- QH's collector is fed through a diode from t2, so its VCE no longer follows t2 across VCCO and
  temperature. QR's collector resistor is 0.6 kohm, which keeps its VCE at 0.69 V or more.
- QY3 is Nx=7 (1.7 mA a stripe at its 12 mA peak); C_D3 is 7.6 um (see below).
- The lift is 120 um in 12 fingers: 80 um at 1.4 times its reference current ran the lift
  device in triode at the high output and left the whole stack 0.06 V lower at VCCO 4.75 V.

## Attempts on the taps

Each line is out_dc (OUT alone, schematic, settled 2.4 Vppd step) over tt, the four ss/ff
grid cases and the passives crossed against the transistors, worst smallest VCE at VCCO 4.75 V
and worst peak at 5.25 V.

| attempt | smallest VCE | peak VCE |
|---|---|---|
| t3 without pull-down, t2's divider from VCCO as before (o5) | 0.425 V (middle, ff/wcs) | 1.448 V |
| t2's divider from t3 to four diodes, half-way (p1) | 0.391 V (middle, ff/wcs) | 1.463 V |
| 27 values of RX2C, the divider and RLT (sweep v4, grid corners) | 0.498 V at best | 1.475 V |
| the divider from VCCO with three diodes, three RLT values (sweep v2) | 0.462 V at best | 1.55 V |
| a resistor from VCCO into the diodes (sweep v3) | 0.515 V at best | 1.473 V |
| a PMOS copy of the lift's reference into the diodes (r2) | 0.496 V | 1.477 V |

The settled step reads differently from the driver: the vce deck with the pattern, both controls
and BUF driving OUT gave the bottom devices 0.1 to 0.2 V more and the top ones less, so the final
values were set on the vce deck at the five corners with VCC and VCCO each at both ends (20
runs a set). Its last set on the schematic (z1) is in the review table's F1 line.

## C_D3

The larger QY3 adds collector capacitance on b3. At 8 um the top bases led the outputs by 3.5 to
6.0 degrees at 14 GHz and the middle bases by 1.2 to 7.2 degrees; 8.4 um brought both under 6.3
degrees but deepened the top devices' dip at the ff corners by 6 mV; 7.6 um (under 9 degrees)
left the dip 5 to 9 mV shallower than 8 um at ff and was kept.

## Left

The stack has about 0.98 V per device between the 0.52 V knee row and 1.5 V, and the devices
use 0.92 to 0.93 V of it over the five corners with both rails at both ends. The aims of the
issue (0.55 V smallest VCE everywhere) are not reached; the grid's results are in
doc/crossed_corners.md.
