# OUT's tail reference QR over the card while VCCO comes up

Symptom: make rail-ramp on 22c1e0e (schematic). In the recommended order (VCC first), OUT's tail
reference QR reaches 1.767 V VCE at ss_cold while VCCO ramps over 100 us with VCC up
(vcco_alone_vcc_up_100u), 1.603 V at tt. After the CM change (cm-hold-vcco-down.md) this is the
order's worst HBT. The VGA pair follows at 1.654 V (ss_cold, VCC ramping with VCCO at 0 V).
That one has four attempts in front-end-rail-ramp.md.

Cause, from a DC sweep of VCCO with VCC up (the loop deck's driver on 22c1e0e's netlists, front
end schematic and OUT extracted, VCCO from 4.75 V down to 1.5 V in 0.125 V steps; not a project
bench):

- BIAS switches ib_out (1.4 mA) on when VCCO passes 2.4 to 2.7 V at ss_cold and tt (gsw at
  0.298 VCCO), and from about 1.9 V at ff_hot.
- QR's base is driven by the helper QH, whose collector hangs from t2 (a fraction of VCCO).
  t2 is 1.6 to 1.9 V there, so QH saturates and cannot carry QR's base current.
- ib_out then pushes its pin towards VCC until QR takes the 1.4 mA. QR's VCE peaks at 1.77 V
  (ss_cold, VCCO 2.625 V), 1.74 V (tt, 2.5 V) and 1.60 V (ff_hot, 2.25 V). It is back at its
  0.8 to 0.9 V once VCCO is over 3.5, 3.4 and 3.1 V.

Options, none built:

- Turn ib_out on later. To wait until QR is in its range, BIAS's divider would have to go from
  0.298 to about 0.18 of VCCO. At VCCO 4.75 V that leaves gsw about 0.1 V over the switch's
  threshold at ss, so the switch could be only partly on at the low end of VCCO.
- Feed QH's collector from a node that is already high when ib_out turns on. QH sits in the
  drawn output stage, so this means redrawing OUT and signing it off again.

The row stays in signoff/pending (rail_ramp_ratings).
