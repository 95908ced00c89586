# OUT: the swing split unevenly over the stack

## What was seen

The vce bench at VCCO 5.25 V (schematic, 9702a55) split each side's 1.18 V swing 0.57, 0.44 and
0.35 V over the bottom, middle and top devices at ff_hot, so the top device never passed 1.1 V
while the lower two reached 1.49 V, and at vgc = 0 XQ1B reached 1.519 V. On a rising edge the top
device dipped while the lower two spiked. At ss_hot with VCCO 4.75 V the bottom devices settled at
0.42 V on low symbols, in quasi-saturation (rlm 0.919, pam4 bench, ss_hot).

benches/blocks/out_dc.sp now reports the VCE window of every OUT HBT for a settled 0-3-0 step
of 2.4 Vppd at VCCO 4.75, 5.0 and 5.25 V. The runs in this note held ecm at 0.70 V; the bench
now holds it at 0.70 V x VCC / 3.3 V, where the CM loop puts it. At 681497e it gave, for the
bottom, middle and top devices at tt and 5.0 V, swings of 0.63, 0.49 and 0.42 V and ratios
b2/out 0.22 and b3/out 0.59 at 1 GHz, with b2 leading the output by 15 deg at 14 GHz.

## Causes

- The auxiliary gains were set for equal shares of an ideal stack. Q2's and Q3's VBE grow by
  about 0.1 V from 6 to 54 mA, which moves c1 and c2 with the current. The bases must move less
  than the ideal shares (b2 about 0.12 and b3 about 0.49 of the output instead of 0.23 and 0.62).
- C_D was set at tt only, and with the new gains both upper bases led the outputs.
- The tails' current fell 10 % from 0 to 95 C (the PTAT VBE difference between the reference at
  0.1 mA a stripe and the tails at 1.6 mA a stripe), so Rbt's drop moved 0.16 V over temperature
  on top of the rppd tolerance, and the auxiliary loads' drops moved b3 the wrong way.
- t3 hung from VCCO through 41 ohm carrying about 22 mA. It followed VCCO one for one and its
  drop followed the rppd tolerance as Rbt's does, so the top device's VCE stayed put and the
  lower two took every change of rail, rppd and temperature.
- The top auxiliary cascodes (QY3) sat at b3m with their collectors swinging 0.75 V, down to
  0.37 V at ss_hot.

## Fix

| change | devices |
|---|---|
| auxiliary gains: 255 ohm (XRXE) and 51 ohm (XRYE) between the auxiliary emitters, 80 ohm middle loads (XRX2A/B) | sizes |
| C_D 0.46 pF (XCD2A/B) and 0.1 pF (XCD3A/B): within 5 deg of the outputs at 14 GHz at all five corners | sizes |
| 0.74 kohm rsil (XRRS, added) in series with the reference's rppd: 30.4 to 32.2 mA over the five corners | one device added |
| tails and reference at 70 mV of degeneration (XRTA/B, XRTXA/B, XRTYA/B, XRR) | sizes |
| t3: 21 ohm from VCCO and a 204 ohm pull-down (XRPT, added), so t3 follows 0.9 of VCCO and part of its drop is a resistor ratio | one device added |
| b3m pulled 0.1 V under the top bases' common mode (XRB3D, added) | one device added |

After the fix, out_dc (9f23d53) gives these windows (V) of the bottom, middle and top devices:

| corner | lowest at 4.75 V | highest at 5.25 V |
|---|---|---|
| tt | 0.60 / 0.53 / 0.56 | 1.30 / 1.24 / 1.16 |
| ss_hot | 0.47 / 0.57 / 0.53 | 1.21 / 1.28 / 1.06 |
| ss_cold | 0.51 / 0.48 / 0.58 | 1.23 / 1.18 / 1.14 |
| ff_cold | 0.67 / 0.55 / 0.56 | 1.36 / 1.28 / 1.29 |
| ff_hot | 0.69 / 0.63 / 0.53 | 1.41 / 1.37 / 1.16 |

## What is left

The middle tap still follows half of VCCO, so the bottom device takes about half of any change
of the rail, and the top device's VCE keeps a VBE's temperature coefficient. A tap that follows a
third of VCCO needs a reference near 3.5 VBE, and every diode-stack version tried on paper gave
the bottom device more temperature drift than it saves, so it was not built.
