HOUMZ offset: residual differential output offset with mismatch, offset loop active, no trim
* One operating point a mismatch sample (signoff runs the samples with fixed seeds); the input
* is held at zero differential, the output offset is read at the termination.
.param amp=1 vgcv={vdd}
.include cells/houmz_top.spice
.include benches/houmz_fixture.inc
VPAT pat 0 dc 0
.control
set num_threads=1
save tp tn outp outn
op
let vos_out_mv = abs(v(tp)-v(tn))*1000
echo "vos_out_mv = $&vos_out_mv"
.endc
.end
