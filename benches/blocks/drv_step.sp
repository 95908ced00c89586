HOUMZ drv_step: whole-driver 0-3-0 steps, overshoot at small and full swing, both gain controls
* Amplitudes from the 100 MHz gain (0.24 and 2.4 Vppd); overshoot is the largest excursion past
* the settled outer levels of the calibration block, over half the settled swing, in percent.
.param amp=1 vgcv={vdd}
.include cells/houmz_top.spice
.include benches/houmz_fixture.inc
.include tests/cases/steps_pam4_pwl.inc
.control
set num_threads=1
save tp tn vcc
op
let vcc_op = v(vcc)
set vcc_op = "$&vcc_op"

* control hi
alter vgc dc = $vcc_op
alter esp gain = 0.5
alter esn gain = -0.5
ac dec 50 1e8 100e9
let s21 = db(mag(v(tp)-v(tn))/0.5)
meas ac g1 find s21 at=1e9
meas ac gmx max s21 from=1e9 to=100e9
let g3 = g1 - 3
meas ac bw when s21=g3 fall=1 from=1e9
let pk = gmx-g1
let bwg = bw/1e9
echo "gain_1g_db_hi = $&g1"
echo "bw_ghz_hi = $&bwg"
echo "peaking_db_hi = $&pk"
ac lin 1 1e8 1e8
let g = mag(v(tp)-v(tn))/0.5
let a = 0.12/g
set amph_s = "$&a"
let a = 1.2/g
set amph_f = "$&a"
alter esp gain = $amph_s
alter esn gain = -$amph_s
tran 1p 3.3n
let vd = v(tp)-v(tn)
meas tran v3 avg vd from=500p to=678.6p
meas tran v0 avg vd from=928.6p to=1107.1p
meas tran vmax max vd from=1.1n to=3.3n
meas tran vmin min vd from=1.1n to=3.3n
let os = 100*max(vmax-v3, v0-vmin)/((v3-v0)/2)
echo "overshoot_pct_s_hi = $&os"
alter esp gain = $amph_f
alter esn gain = -$amph_f
tran 1p 3.3n
let vd = v(tp)-v(tn)
meas tran v3 avg vd from=500p to=678.6p
meas tran v0 avg vd from=928.6p to=1107.1p
meas tran vmax max vd from=1.1n to=3.3n
meas tran vmin min vd from=1.1n to=3.3n
let os = 100*max(vmax-v3, v0-vmin)/((v3-v0)/2)
echo "overshoot_pct_f_hi = $&os"

* control lo
alter vgc dc = 0
alter esp gain = 0.5
alter esn gain = -0.5
ac dec 50 1e8 100e9
let s21 = db(mag(v(tp)-v(tn))/0.5)
meas ac g1 find s21 at=1e9
meas ac gmx max s21 from=1e9 to=100e9
let g3 = g1 - 3
meas ac bw when s21=g3 fall=1 from=1e9
let pk = gmx-g1
let bwg = bw/1e9
echo "gain_1g_db_lo = $&g1"
echo "bw_ghz_lo = $&bwg"
echo "peaking_db_lo = $&pk"
ac lin 1 1e8 1e8
let g = mag(v(tp)-v(tn))/0.5
let a = 0.12/g
set amph_s = "$&a"
let a = 1.2/g
set amph_f = "$&a"
alter esp gain = $amph_s
alter esn gain = -$amph_s
tran 1p 3.3n
let vd = v(tp)-v(tn)
meas tran v3 avg vd from=500p to=678.6p
meas tran v0 avg vd from=928.6p to=1107.1p
meas tran vmax max vd from=1.1n to=3.3n
meas tran vmin min vd from=1.1n to=3.3n
let os = 100*max(vmax-v3, v0-vmin)/((v3-v0)/2)
echo "overshoot_pct_s_lo = $&os"
alter esp gain = $amph_f
alter esn gain = -$amph_f
tran 1p 3.3n
let vd = v(tp)-v(tn)
meas tran v3 avg vd from=500p to=678.6p
meas tran v0 avg vd from=928.6p to=1107.1p
meas tran vmax max vd from=1.1n to=3.3n
meas tran vmin min vd from=1.1n to=3.3n
let os = 100*max(vmax-v3, v0-vmin)/((v3-v0)/2)
echo "overshoot_pct_f_lo = $&os"
.endc
.end
