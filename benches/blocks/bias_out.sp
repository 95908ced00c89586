HOUMZ BIAS block: output currents, pin-voltage range, VCCO gating of ib_out and rail-off ratings
* Four copies of BIAS, each with its own rails and the bench's 100 uA reference (ideal, from VCC):
*   XN  normal rails; every ib pin loaded as the blocks load it: a diode-connected npn13G2 (Nx=1)
*       with 1.5 kohm rppd emitter degeneration to gnd (pin near 0.95 V)
*   XO  VCCO at 0 V, VCC up: ib_out must be below 1 uA; then VCCO ramped to find its turn-on
*   XV  VCC at 0 V, VCCO up: every sg13_hv VDS and VGD under 3.3 V, every gate under 3.465 V
*   XS  every ib pin held by one swept source (0.8..2.2 V) to read the output resistance
* Currents are read in 0 V sources in series with each pin (positive: out of BIAS into the block).
.include cells/houmz_bias.spice
.subckt biasfix ib1 ib2 ib3 ib4 ib5 ib6 vcc vcco
* the bench's reference: 100 uA from VCC into iref (zero when VCC is at 0 V)
Gref  vcc iref vcc 0 {100u/max(vdd,1e-3)}
XB    iref p1 p2 p3 p4 p5 p6 vcco vcc 0 houmz_bias
Vm1   p1 ib1 0
Vm2   p2 ib2 0
Vm3   p3 ib3 0
Vm4   p4 ib4 0
Vm5   p5 ib5 0
Vm6   p6 ib6 0
.ends biasfix
* the blocks' ib load: diode-connected npn13G2 with rppd emitter degeneration
.subckt ibload ib
* 10 nA keeps each load's self-heating defined in the copies whose outputs are off
ILK 0 ib 10n
XQ ib ib e 0 npn13G2 Nx=1
XR e 0 0 rppd w=2u l=11.4u
.ends ibload
* OUT's ib load: its tail reference, one npn13G2 at 1.4 mA over 0.65 kohm (pin near 1.8 V)
.subckt ibloadout ib
ILK 0 ib 10n
XQ ib ib e 0 npn13G2 Nx=1
XR e 0 0 rppd w=2u l=4.6u
.ends ibloadout
* ---- XN: normal rails
VccN  vccn  0 {vdd}
VcoN  vcon  0 {vcco}
XN    n1 n2 n3 n4 n5 n6 vccn vcon biasfix
XL1 n1 ibload
XL2 n2 ibload
XL3 n3 ibload
XL4 n4 ibloadout
XL5 n5 ibload
XL6 n6 ibload
* ---- XO: VCCO at 0 V
VccO  vcco_o_vcc 0 {vdd}
VcoO  vcco_o 0 0
XO    o1 o2 o3 o4 o5 o6 vcco_o_vcc vcco_o biasfix
XLO1 o1 ibload
XLO2 o2 ibload
XLO3 o3 ibload
XLO4 o4 ibloadout
XLO5 o5 ibload
XLO6 o6 ibload
* ---- XV: VCC at 0 V, VCCO up
VccV  vccv 0 0
VcoV  vcov 0 {vcco}
XV    v1 v2 v3 v4 v5 v6 vccv vcov biasfix
XLV1 v1 ibload
XLV2 v2 ibload
XLV3 v3 ibload
XLV4 v4 ibloadout
XLV5 v5 ibload
XLV6 v6 ibload
* ---- XS: pins on one swept source
VccS  vccs 0 {vdd}
VcoS  vcos 0 {vcco}
Vpin  pin  0 1.0
XS    pin pin pin pin pin pin vccs vcos biasfix
* 10 Tohm from every node to ground (0.35 pA at 3.465 V): with all four copies in one matrix the
* operating point and the sweeps found no solution at ss, 0 C, VCC 3.465 V (each copy alone did)
.option rshunt=1e13
.control
set num_threads=1
save all
op
* ---- XN: each output (uA), pin voltages, total current (mA)
let i_in   = i(v.xn.vm1)*1e6
let i_vga  = i(v.xn.vm2)*1e6
let i_buf  = i(v.xn.vm3)*1e6
let i_out  = i(v.xn.vm4)*1e6
let i_cm   = i(v.xn.vm5)*1e6
let i_dcoc = i(v.xn.vm6)*1e6
echo "ib_in_ua = $&i_in"
echo "ib_vga_ua = $&i_vga"
echo "ib_buf_ua = $&i_buf"
echo "ib_out_ua = $&i_out"
echo "ib_cm_ua = $&i_cm"
echo "ib_dcoc_ua = $&i_dcoc"
let iv = vector(6)
let iv[0] = i_in
let iv[1] = i_vga
let iv[2] = i_buf
let iv[3] = i_out/14
let iv[4] = i_cm
let iv[5] = i_dcoc
* each output against its own: 100 uA, and 1.4 mA for OUT
let err_max_pct = vecmax(abs(iv - 100))
echo "ib_err_max_pct = $&err_max_pct"
let v_pin = v(n1)
echo "v_ibpin = $&v_pin"
let i_total_ma = -i(VccN)*1000 - i(VcoN)*1000
echo "i_total_ma = $&i_total_ma"
let i_vcco_ua = -i(VcoN)*1e6
echo "i_vcco_ua = $&i_vcco_ua"
* ---- XO: VCCO at 0 V
let i_out_off = i(v.xo.vm4)*1e6
let i_in_off = i(v.xo.vm1)*1e6
echo "ib_out_vcco_off_ua = $&i_out_off"
echo "ib_in_vcco_off_ua = $&i_in_off"
* ---- XV: VCC at 0 V, VCCO up. VDS, VGD of every sg13_hv device (absolute), and the gates
let vr = vector(12)
let vr[0] = abs(v(xv.xb.gsw))
let vr[1] = abs(v(xv.xb.gsw) - v(xv.xb.gpsw))
let vr[2] = abs(v(xv.xb.gpsw))
let vr[3] = abs(v(xv.xb.gpsw) - v(xv.xb.po))
let vr[4] = abs(v(xv.xb.gpsw) - v(xv.p4))
let vr[5] = abs(v(xv.xb.po) - v(xv.p4))
let vr[6] = abs(v(vccv) - v(xv.xb.pr))
let vr[7] = abs(v(xv.xb.pr) - v(xv.p1))
let vr[8] = abs(v(xv.iref) - v(xv.xb.snr))
let vr[9] = abs(v(xv.xb.pr) - v(xv.iref))
let vr[10] = abs(v(xv.xb.pr) - v(xv.xb.snc))
let vr[11] = abs(v(xv.xb.spr) - v(xv.xb.pr))
let hv_max_vccoff = vecmax(vr)
let gate_max_vccoff = v(xv.xb.gsw)
echo "hv_vds_vgd_max_vcc_off_v = $&hv_max_vccoff"
echo "gate_max_vcc_off_v = $&gate_max_vccoff"
* the same on normal rails
let vq = vector(8)
let vq[0] = v(xn.xb.gsw)
let vq[1] = v(xn.xb.gsw) - v(xn.xb.gpsw)
let vq[2] = v(xn.xb.po) - v(xn.xb.gpsw)
let vq[3] = v(xn.p4) - v(xn.xb.gpsw)
let vq[4] = v(vccn) - v(xn.xb.pr)
let vq[5] = v(xn.xb.pr) - v(xn.p1)
let vq[6] = v(xn.xb.pr) - v(xn.xb.snc)
let vq[7] = v(xn.xb.spr) - v(xn.p1)
let hv_max = vecmax(abs(vq))
echo "hv_vds_vgd_max_v = $&hv_max"
* ---- XS: output current against pin voltage
dc Vpin 0.8 2.2 0.05
let is_out = i(v.xs.vm4)*1e6
let is_in  = i(v.xs.vm1)*1e6
meas dc i08 find is_in at=0.8
meas dc i13 find is_in at=1.3
meas dc i22 find is_in at=2.2
meas dc o08 find is_out at=0.8
meas dc o13 find is_out at=1.3
meas dc o22 find is_out at=2.2
let d13_pct = 100*(i08 - i13)/i08
let d22_pct = 100*(i08 - i22)/i08
let do22_pct = 100*(o08 - o22)/o08
echo "ib_at_0v8_ua = $&i08"
echo "ib_at_1v3_ua = $&i13"
echo "ib_at_2v2_ua = $&i22"
echo "ib_drop_0v8_1v3_pct = $&d13_pct"
echo "ib_drop_0v8_2v2_pct = $&d22_pct"
echo "ib_out_drop_0v8_2v2_pct = $&do22_pct"
* ---- XO: VCCO ramped 0..5.25 V with VCC up: where ib_out turns on (half its current)
dc VcoO 0 5.25 0.025
let io_ramp = i(v.xo.vm4)*1e6
meas dc vcco_on_v when io_ramp=700 rise=1
echo "ib_out_on_at_vcco_v = $&vcco_on_v"
.endc
.end
