HOUMZ ac: differential gain S21dd and 3 dB bandwidth at maximum gain control
* S21dd = v(tp,tn) / (EMF_diff / 2): with amp = 1 and AC 1 on pat, EMF_diff = 1 V.
.param amp=1 vgcv={vdd}
.include cells/houmz_top.spice
.include benches/houmz_fixture.inc
VPAT pat 0 dc 0 ac 1
.control
set num_threads=1
save tp tn outp outn
op
let vos = v(outp)-v(outn)
echo "op_vos_mv_info $&vos"
ac dec 50 1e8 100e9
let s21 = db(mag(v(tp)-v(tn))/0.5)
meas ac gain_1g_db find s21 at=1e9
meas ac gmax max s21 from=1e9 to=100e9
let g3 = gain_1g_db - 3
meas ac bw_3db when s21=g3 fall=1 from=1e9
let bw_3db_ghz = bw_3db/1e9
let peaking_db = gmax - gain_1g_db
echo "bw_3db_ghz = $&bw_3db_ghz"
echo "peaking_db = $&peaking_db"
.endc
.end
