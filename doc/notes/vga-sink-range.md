# VGA sinks ran out at ss_cold

Symptom: fe_ac, ss_cold, 80 ohm loads: the CM sinks fell to about 0.2 mA and ecm to 0.640 V
(0.665 V wanted).

Cause: at ss_cold (VCC 3.135 V, rppd +10 %, cold VBE) the tails' 7 mA alone drop 0.62 V in
88 ohm, more than VCC less the collectors' target (0.70 V + 2 VBE).

Fix: loads 76 ohm, 14 um wide (ff_hot draws 15.5 mA a side: 1.2 mA/um rule); the triode
NMOS went from 78 to 91 um to keep +10.5 dB. fe_ac: sinks 0.39 mA at ss_cold, 8.1 mA at
ff_hot; ecm 0.656 V at ss_cold.
