# DCOC: followers over 1.6 V while VCCO ramps

Symptom: rail_ramp (whole driver, schematic, commit f35fe08), VCCO ramped with VCC up: the
offset loop's followers (QFP1-4, QFN1-4) reach VCE 2.02 V at ss_cold, 1.85 V at tt and 1.46 V at
ff_hot with the 1 us ramp, and 1.96 V at ss_cold and 1.71 V at tt with the 100 us ramp, against
the card's 1.6 V.

Cause: with the collector fed from VCCO alone, the follower's VCE is VCCO - 1.42 Ve (collector
and sink rppd in the ratio 11.4 to 27.4 kohm), which holds 0.71 to 1.45 V only for VCCO from
4.75 to 5.25 V. A scratch run of the case at ss_cold (1 us ramp, waveforms under build/) shows
the peak. BIAS turns OUT's tails on at VCCO 2.6 V, the stack saturates and pulls the outputs
down to 1.78 V, and they stay there while VCCO climbs to 3.3 V. The emitters sit near 1.0 V, so
the sink draws little and the collector follows VCCO. VCE peaks at 2.02 V with VCCO at 3.55 V
and the outputs at 1.92 V.

Fix: the collector is fed by two 9.1 kohm rppd, one from VCCO and one from the follower's own
output node (sp, sn). VCE is then half of VCCO - output plus VBE, less the feed's drop
(Ic x 4.55 kohm, about 0.45 V), so a gap between VCCO and the outputs reaches VCE at half rate.
The output node carries the feed's DC current (17 uA at ff_hot and 43 uA at ss_cold, into the
node) and is loaded by 9.1 kohm. That load costs a little of the signal path, as the runs below
show (OUT extracted, the CI run of 2be6025 against e69c973). The same resistors in rhigh (1 um
wide, scratch ac run at ff_hot) gave the same gain, so the loss is the load itself and not the
resistors' capacitance.

| row | corner | 2be6025 | e69c973 |
|---|---|---|---|
| gain_1g | ss_hot | 19.966 dB | 19.952 dB |
| bw_3db | ss_hot | 19.264 GHz | 19.174 GHz |
| rlm | ff_hot | 0.91995 | 0.91950 |
| eye_ratio | ff_hot | 0.8640 | 0.8617 |

Note that rlm at ff_hot was already under its 0.92 and stands in signoff/pending.

| run | case | VCE before | VCE after |
|---|---|---|---|
| rail_ramp, ss_cold | vcco_alone_vcc_up, 1 us | 2.023 V | 1.493 V |
| rail_ramp, ss_cold | vcco_alone_vcc_up, 100 us | 1.96 V | 1.410 V |
| rail_ramp, tt | worst case | 1.852 V | 1.371 V |
| rail_ramp, ff_hot | worst case | 1.455 V | 1.125 V |
| settled, VCCO 4.75 V, ff_hot | rail_ramp's end state | 0.73 V | 0.82 V |
| settled, VCCO 4.75 V, ss_cold | rail_ramp's end state | 1.37 V | 1.18 V |

The before figures come from doc/rail_ramp.md on f35fe08 and the settled ones from scratch runs
of rail_ramp's cases. The after figures come from `make rail-ramp` on e69c973 (schematic).
