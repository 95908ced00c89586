# Tail and sink currents 4-10 % under their ratio

Symptom: fe_ac, tt, first cut: VGA tails 6.3 mA (7 mA wanted), IN sinks 2.8 mA (3 mA), BUF
sinks 7.25 mA (8 mA).

Cause: the emitter rppd were sized for 0.40 V less the density VBE step alone. The large
devices also drop I x RE inside the model (RE = 7.13 ohm x 4/Nx: 40 mV at 7 mA in Nx=5).

Fix: emitter rppd trimmed at tt: VGA tails 41.6 ohm, IN sinks 104 ohm, BUF sinks 37 ohm.
fe_ac, tt: 7.0, 3.0 and 8.05 mA (from the nominal rppd values).
