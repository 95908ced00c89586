# VGA: collector-sink cascodes over 125 C at ff_hot

Symptom: junction_temp (whole driver, schematic, commit 401852d, 95 C ambient, make
junction-temp): the VGA's collector-sink cascodes XQ5 and XQ6 reach 127.5 C at ff_hot with the
output held at its outer level (9.2 mA, 12.2 mW, a rise of 32.5 K), and 123.8 C at rest, against
the architecture's bound of 125 C. Every other HBT stays at 119.5 C or less, the bottom pair of
OUT at 111.5 C.

Cause: one Nx=5 device carries the sink's whole current at about 1.3 V. The card's thermal
resistance is 3.26 K/mW x (4/Nx)^0.9, which is 2.67 K/mW for Nx=5 and 1.43 K/mW for Nx=10.

Fix: XQ5 and XQ6 are Nx=10 (commit e3fc96d). Their collectors sit on the VGA's outputs, so
the larger device adds about 9 fF to each output and costs bandwidth, while the thermal time
constant (rth x cth) stays near that of Nx=5. With the fix, XQ5 and XQ6 reach 111.7 C at
ff_hot (16.7 K at 11.7 mW) and 99.2 C at ss_hot, and the hottest junction of the driver is
BUF's XQ1 at 119.5 C (doc/junction_temperature.md).

Nx=8 (1.74 K/mW) was run as well, from a scratch copy of the cells: XQ5 reaches 115.7 C at
ff_hot (junction_temp, every block schematic), and bw_3db reads 18.43 GHz at ss_hot and 30.72
GHz at ff_cold. Nx=10 was kept at first for the larger margin to 125 C, because heat from neighbouring
devices is not modelled.

Nx=8 is in the design since IN's level-shift bypass went to 20 pF (doc/notes/rlm-ff-hot.md):
that change and Nx=10 together left bw_3db at 16.03 GHz at ss_hot. With Nx=8 and the VGA's load
coils at 90 pH, a scratch copy of the cells before the front end's rail-ramp fixes reads bw_3db
17.13 GHz at ss_hot, rlm 0.9276 at ff_hot, and overshoot 4.4 % (pam4) and 3.1 % (pam4_lo) at
ff_cold; with those fixes merged (0829fe7) ac at ss_hot reads 17.05 GHz. Every run is signoff
sim with the front end schematic and OUT extracted. The sign-off run of 3af377a reads 17.02 GHz
and a junction of 115.5 C (make junction-temp).

## Figures before and after

Before: the cells of 2be6025 (Nx=5). After: e3fc96d (Nx=10), whose cells differ from 727f9b0
only in a comment. Every run is `signoff sim signoff/houmz.toml BENCH --corner CORNER
--samples 0` with the front end on its schematic and OUT extracted, except junction_temp,
which runs benches/rails.toml with every block on its schematic. The Nx=5 runs of pam4 and
pam4_lo used a copy of signoff/houmz.toml whose schematic key points at 2be6025's cells.

| bench, corner | figure | Nx=5 | Nx=10 | limit |
|---|---|---|---|---|
| junction_temp, ff_hot | XQ5/XQ6 at the outer level | 127.5 C (401852d) | 111.7 C | under 125 C |
| junction_temp, ss_hot | XQ5/XQ6 at the outer level | not listed alone (401852d) | 99.2 C | under 125 C |
| ac, ss_hot | bw_3db_ghz | 19.26 | 17.94 | at least 16 |
| ac, ss_hot | peaking_db | 0.086 | 0.066 | |
| ac, ff_cold | bw_3db_ghz | 32.18 | 29.73 | at least 16 |
| ac, ff_cold | peaking_db | 0.056 | 0.044 | |
| pam4_lo, ff_cold | overshoot_pct | 6.29 | 3.08 | at most 15 |
| vce, ss_cold, VCCO 5.25 V | vce_other_v (VGA's XQ2) | 1.536 (CI run of 28b6b3c) | 1.536 | at most 1.6 |
| loop, ss_cold | cm_pm_deg | 94.995 | 94.994 | at least 60 |
| pam4, ff_hot | rlm | 0.91995 | 0.92267 | at least 0.92 |
| pam4, ff_hot | eye_ratio | 0.8640 | 0.8727 | at least 0.5 |
| pam4, ss_hot | rlm | 0.94166 | 0.94619 | at least 0.92 |
| pam4, ss_hot | eye_ratio | 0.8768 | 0.8664 | at least 0.5 |
| pam4, ss_hot | overshoot_pct | 7.358 | 7.496 | at most 15 |

XQ5 and XQ6 themselves reach 1.343 V of VCE in the vce run at ss_cold. At ff_hot, rlm rises
from 0.91995 to 0.92267 and meets its 0.92 (rlm_fit 0.92001 to 0.92275). These runs do not
show whether the cooler cascode or the slower VGA output gives the gain. The pam4 bench was
not run at tt, ss_cold or ff_cold with Nx=10, and p1db and s11 were not run.
