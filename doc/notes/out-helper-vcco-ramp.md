# OUT's tail helper while VCCO ramps with VCC up

Symptom: rail_ramp (whole driver, schematic, commit 88f74fd, doc/rail_ramp.md): the tails' beta
helper XQH reached VCE 1.677 V at ss_cold in vcco_alone_vcc_up_1u, the largest HBT figure of the
VCC-first order, against the card's 1.6 V.

Cause: BIAS delivers ib_out only once VCCO is up, so QH carries no current during the first part
of a VCCO ramp. Its collector then follows t2 through RH with nothing dropped, and its emitter sits
at 0 V on RPD, so its VCE is t2 itself. A scratch run of that case (ss_cold, schematic, cells of
b1ed8b4, waveforms under build/) showed ib near 0.25 V until VCCO reached 2.6 V, at 1.06 us. By
then the middle tap had lifted t2 to 1.68 V, and QH peaked at 1.677 V just before ib came up.
With ib present QH settled at 0.82 V.

## Fix

RHT, rppd 1/25 um (6.6 kohm), from QH's collector (ch) to tb. With ib off, RH, RHT and RPD divide
t2, so QH's VCE is about 0.6 of t2. In operation QH still carries the rest of the current that tb
draws (RPD's 0.5 mA plus the tails' base current), so the current in RH, and with it ch and QH's
VCE, stays where it was. RHT takes at most 0.22 mA (1.44 V across it, VCCO 5.25 V), less than
half of tb's current at any corner, so QH never turns off. The layout (layout/houmz_out.py) places
RHT in the bottom row beside RPD. The cell's outline stays at 308.2 x 222.5 um.

Scratch runs of vcco_alone_vcc_up_1u with RHT (schematic, cells of 4e74844) gave QH 1.134 V at
ss_cold, 1.114 V at tt and 1.147 V at ff_hot.

## Results

make rail-ramp (tt, ff_hot and ss_cold, commit 4e74844, doc/rail_ramp.md), largest VCE over the
three cases of each order and the three corners. The before figures come from the record of
88f74fd, which gives each device's worst case only, so a device whose worst case lay in the other
order has no before figure for this one:

| device | VCC first, before | VCC first, after | VCCO first, before | VCCO first, after |
|---|---|---|---|---|
| QH | 1.677 V | 1.147 V (ff_hot) | 2.923 V | 1.970 V (tt) |
| QR | 1.591 V | 1.585 V (ss_cold) | not recorded | 1.553 V (ss_cold) |
| Q1 | not recorded | 0.982 V (tt) | 2.071 V | 2.078 V (tt) |
| Q2 | not recorded | 1.076 V (ff_hot) | 1.607 V | 1.607 V (tt) |
| QY2 | not recorded | 1.076 V (ff_hot) | 1.641 V | 1.641 V (tt) |

In the VCC-first order every OUT HBT now stays under the card's 1.6 V. QR, the tail reference, is
the highest at 1.585 V (ss_cold, vcco_alone_vcc_up_1u). The order's largest HBT figure is now
XQ0, the reference of BUF and the VGA, at 1.665 V, outside OUT.

With VCC at 0 V and VCCO up (vcco_alone_vcc_0), QH now holds 1.86 V at ff_hot, 1.88 V at ss_cold
and 1.96 V at tt, against 2.77 to 2.92 V before, so it is still over the card in the VCCO-first
order. RHT lifts tb to about 0.6 V there while ib stays at 0 V, so QH's reverse VBE reads 0.60 V
(card 1.6 V). The bottom pair, Q2 and QY2 in that order are unchanged (doc/notes/out-vcc-ramp.md),
and no change was made for them.

## Rows

signoff sim signoff/houmz.toml, one bench at one corner, --samples 0, front end schematic and OUT
extracted. The before figures were run on the cells and layout of b1ed8b4, the after figures on
4e74844:

| row | bench and corner | before | after |
|---|---|---|---|
| vce_peak | vce, ff_hot, VCCO 5.25 V | 1.434 V | 1.421 V |
| vce_other | vce, ff_hot, VCCO 5.25 V | 1.498 V | 1.498 V |
| hv_vds | vce, ff_hot, VCCO 5.25 V | 2.676 V | 2.676 V |
| vce_min_out | vce, ss_hot, VCCO 4.75 V | 0.5452 V | 0.5421 V |
| gain_1g | ac, ss_hot | 20.60 dB | 20.61 dB |
| bw_3db | ac, ss_hot | 17.02 GHz | 17.02 GHz |
| loop_pm | loop, ss_cold | 84.03 deg | 84.02 deg |
| cm_pm | loop, ss_cold | 95.42 deg | 95.47 deg |
| power | power, tt | 682.2 mW | 684.0 mW |
| rlm | pam4, ff_hot | 0.9271 | 0.9279 |
| main_all (eye_ratio) | pam4, ff_hot | 0.8679 | 0.8702 |

QH's own VCE in operation did not move (0.59 to 0.61 V at ss_hot with VCCO 4.75 V, the vce
bench's lowest). The tails' current rose slightly, because QH now needs less base current, and
QR's share of ib grows by the same amount. VCCO's current at rest went from 104.53 to 104.89 mA
and the output DC level fell by 7 mV (power, tt), which accounts for the 3 mV lower vce_min_out
(Q3B at the low instant). signoff run signoff/houmz_out.toml on 4e74844 ended SIGNOFF PASS, with
out_gain_1g at 12.00 dB and an area of 68,574 um2.
