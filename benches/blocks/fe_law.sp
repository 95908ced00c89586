HOUMZ gain-control law: S21dd at 1 GHz, peaking and bandwidth at nine control points
* The whole driver as in benches/ac.sp, with vgc stepped from 0 to VCC in eighths.
.param amp=1 vgcv={vdd}
.include cells/houmz_top.spice
.include benches/houmz_fixture.inc
VPAT pat 0 dc 0 ac 1
.options itl1=500
.control
set num_threads=1
save tp tn vcc
op
let vddv = v(vcc)
set vdds = "$&vddv"
foreach step 8 7 6 5 4 3 2 1 0
  let vg = $vdds*$step/8
  set vgs = "$&vg"
  alter vgc dc = $vgs
  ac dec 50 1e8 100e9
  let s21 = db(mag(v(tp)-v(tn))/0.5)
  meas ac g1 find s21 at=1e9
  meas ac gmax max s21 from=1e9 to=100e9
  let g3 = g1 - 3
  meas ac bw when s21=g3 fall=1 from=1e9
  let pk = gmax - g1
  let bwg = bw/1e9
  echo "gain_1g_db_$step = $&g1"
  echo "peaking_db_$step = $&pk"
  echo "bw_3db_ghz_$step = $&bwg"
end
.endc
.end
