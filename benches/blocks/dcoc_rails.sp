HOUMZ DCOC block: one rail at 0 V: HBT VCE and sg13_hv VDS/VGD
* Two copies of DCOC with the stand-in output level of dcoc_loop.sp (30 mA in the kit's 50 ohm
* rppd from VCCO, so sp/sn sit at VCCO - 1.5 V, and at 0 V with VCCO down):
*   XA  VCC at 0 V (so no ib from BIAS), VCCO up
*   XB  VCCO at 0 V, VCC up, ib fed
* IN's op/on: 90 ohm to VCC - 1.13 V (0 V with VCC down).
.include cells/houmz_dcoc.spice
.subckt railfix vcc vcco ibon=1
Iib   vcc  ib {100u*ibon}
Gcm   cmo  0 vcco 0 {30m/max(vcco,1e-3)}
XRBT  vcco cmo 0 rppd w=25u l=4.54u
Esp   sp cmo op on 6.5
Esn   sn cmo on op 6.5
Bop   ops 0 v=max(v(vcc)-1.13, 0)
Rop   ops  op 90
Ron   ops  on 90
XD    sp sn op on ib vcc vcco 0 houmz_dcoc
.ends railfix
VccA vcca 0 0
VcoA vcoa 0 {vcco}
XA vcca vcoa railfix ibon=0
VccB vccb 0 {vdd}
VcoB vcob 0 0
XB vccb vcob railfix ibon=1
.control
set num_threads=1
save all
op
* XA: VCC down
let vce_f_a = v(xa.xd.cfp) - v(xa.xd.ep)
let vgd_mn1_a = v(xa.xd.gp) - v(xa.xd.d1)
let vgs_mn1_a = v(xa.xd.gp) - v(xa.xd.s1)
echo "vcc_off_vce_follower = $&vce_f_a"
echo "vcc_off_vgd_mn1 = $&vgd_mn1_a"
echo "vcc_off_vgs_mn1 = $&vgs_mn1_a"
let vcc_off_vgate = v(xa.xd.gp)
echo "vcc_off_gate_v = $&vcc_off_vgate"
* XB: VCCO down
let vce_f_b = v(xb.xd.cfp) - v(xb.xd.ep)
let vgd_mo_b = v(xb.xd.d2) - v(xb.xd.oc2)
let i_cp_b = (v(xb.ops) - v(xb.op))/90*1000
echo "vcco_off_vce_follower = $&vce_f_b"
echo "vcco_off_vgd_mo2 = $&vgd_mo_b"
echo "vcco_off_i_cp_ma = $&i_cp_b"
.endc
.end
