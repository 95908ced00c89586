HOUMZ s11: differential input reflection S11dd, 100 kHz to 15 GHz, maximum gain control
* S11dd = 2 v(inp,inn) / EMF_diff - 1 for a 100 ohm differential source (two 50 ohm halves).
.param amp=1 vgcv={vdd}
.include cells/houmz_top.spice
.include benches/houmz_fixture.inc
VPAT pat 0 dc 0 ac 1
.control
set num_threads=1
save inp inn
op
ac dec 40 1e5 15e9
let s11 = db(mag(2*(v(inp)-v(inn)) - 1))
meas ac s11_max_db max s11 from=1e5 to=15e9
meas ac s11_lf find s11 at=1e5
.endc
.end
