HOUMZ DCOC block: offset-loop return ratio at the driver's highest and lowest gain
* Bench-only driver stand-in (ideal, never in a cell): from IN's op/on to the outputs sp/sn an ideal
* differential gain {a} (13 V/V at maximum control, 3 V/V at vgc = 0) around the output DC level
* VCCO - 30 mA x Rbt, Rbt the kit's rppd (50 ohm), so sp/sn follow the rail and the resistor corner.
* IN's op/on: 90 ohm (R_ls + 1/gm of IN's follower) to a source at VCC - 1.13 V (2.17 V at tt).
* The loop is broken at the E sources' control inputs (infinite impedance, so the break is exact):
* a 1 V differential AC source in series, return ratio RR = v(op,on) / v(xp,xn). Negative feedback
* gives RR(0) < 0; a positive RR(0) prints pm_deg = 0. Loop gain T = -RR.
.include cells/houmz_dcoc.spice
* one copy of the loop: supplies, BIAS stand-in, driver stand-in, IN's op/on load, the DCOC
.subckt loopfix op on xp xn a=13
Vcc   vcc  0 {vdd}
Vcco  vcco 0 {vcco}
* BIAS stand-in: 100 uA from VCC into ib
Iib   vcc  ib 100u
* output DC level: 30 mA through the back-termination rppd (50 ohm, 25 um wide)
Icm   cmo  0 30m
XRBT  vcco cmo 0 rppd w=25u l=4.54u
* driver stand-in (bench only)
Esp   sp cmo xp xn {a/2}
Esn   sn cmo xn xp {a/2}
* loop break: differential injection in series with the stand-in's input
Vinp  xp op dc 0 ac 0.5
Vinn  xn on dc 0 ac 0.5 180
* IN's op/on: 90 ohm to VCC - 1.13 V (2.17 V at tt); cp/cn current read in the 0 V sources
Vop   ops  0 {vdd-1.13}
Rop   ops  op 90
Ron   ops  on 90
Vmp   op   cpd 0
Vmn   on   cnd 0
XD    sp sn cpd cnd ib vcc vcco 0 houmz_dcoc
.ends loopfix
* highest control (13 V/V): DC readout and return ratio; lowest control (3 V/V): return ratio
XH oph onh xph xnh loopfix a=13
XL opl onl xpl xnl loopfix a=3
.control
set num_threads=1
save all
op
* ---- currents (mA): vcc, vcco, ib and the sink current taken from cp/cn
let i_vcc = -i(v.xh.vcc)*1000
let i_vcco = -i(v.xh.vcco)*1000 - 30
let i_cp = i(v.xh.vmp)*1000
let i_cn = i(v.xh.vmn)*1000
let i_total = i_vcc + i_vcco + 0.1 + i_cp + i_cn
echo "i_vcc_ma = $&i_vcc"
echo "i_vcco_ma = $&i_vcco"
echo "i_cp_ma = $&i_cp"
echo "i_cn_ma = $&i_cn"
echo "i_total_ma = $&i_total"
* ---- DC levels (V)
let v_sp = v(xh.sp)
let v_ib = v(xh.ib)
let v_ep = v(xh.xd.ep)
let v_gp = v(xh.xd.gp)
let v_s1 = v(xh.xd.s1)
let v_d1 = v(xh.xd.d1)
let v_so = v(xh.xd.so)
let v_cp = v(xh.cpd)
echo "v_sp = $&v_sp"
echo "v_ib = $&v_ib"
echo "v_ep = $&v_ep"
echo "v_gp = $&v_gp"
echo "v_s1 = $&v_s1"
echo "v_d1 = $&v_d1"
echo "v_so = $&v_so"
echo "v_cp = $&v_cp"
* ---- HBT VCE (window 0.4..1.6 V)
let vce_qf = v(xh.xd.cfp) - v(xh.xd.ep)
let vce_qb1 = v(xh.xd.cb1) - v(xh.xd.eb1)
let vce_qb0 = v(xh.ib) - v(xh.xd.eb0)
echo "vce_follower = $&vce_qf"
echo "vce_qb1 = $&vce_qb1"
echo "vce_qb0 = $&vce_qb0"
* ---- sg13_hv: largest VDS and VGD over every device, gate below VCC
let vds = vector(13)
let vds[0] = v(xh.vcc) - v(xh.xd.pb0)
let vds[1] = v(xh.vcc) - v(xh.xd.nb)
let vds[2] = v(xh.xd.nb) - v(xh.xd.sb0)
let vds[3] = v(xh.xd.gp) - v(xh.xd.s1)
let vds[4] = v(xh.xd.d1) - v(xh.xd.s1)
let vds[5] = v(xh.xd.s1) - v(xh.xd.st1)
let vds[6] = v(xh.xd.oc2) - v(xh.xd.so2)
let vds[7] = v(xh.xd.so) - v(xh.xd.st2)
let vds[8] = v(xh.xd.gp) - v(xh.xd.d1)
let vds[9] = v(xh.xd.d2) - v(xh.xd.oc2)
let vds[10] = v(xh.xd.d1) - v(xh.xd.oc1)
let vds[11] = v(xh.xd.d2) - v(xh.xd.so2)
let vds[12] = v(xh.vcc) - v(xh.xd.oc2)
let hv_max = vecmax(vds)
echo "hv_vds_vgd_max_v = $&hv_max"
let gate_margin = v(xh.vcc) - v(xh.xd.gp)
echo "gate_below_vcc_v = $&gate_margin"
* saturation margins: first pair VDS - (VGS - VT) proxy VGD must stay under its VT
let vgd_mn1 = v(xh.xd.gp) - v(xh.xd.d1)
let vgd_mo2 = v(xh.xd.d2) - v(xh.xd.oc2)
let vds_tail2 = v(xh.xd.so) - v(xh.xd.st2)
echo "vgd_mn1 = $&vgd_mn1"
echo "vgd_mo2 = $&vgd_mo2"
echo "vds_tail2 = $&vds_tail2"
* ---- return ratio at both gains
ac dec 50 100 1g
let pmv = vector(2)
let ugv = vector(2)
let k = 0
while k < 2
  if k = 0
    let rr = (v(oph) - v(onh)) / (v(xph) - v(xnh))
  else
    let rr = (v(opl) - v(onl)) / (v(xpl) - v(xnl))
  end
  let t = -rr
  let mg = mag(t)
  let ph = cph(t)*180/pi
  let fr = real(frequency)
  let nn = length(mg)
  let ugf = 0
  let pm = 0
  let found = 0
  let i = 1
  while i < nn
    if found = 0
      if mg[i] < 1
        let w = ln(mg[i-1]) / (ln(mg[i-1]) - ln(mg[i]))
        let ugf = exp(ln(fr[i-1]) + w*(ln(fr[i]) - ln(fr[i-1])))
        let pm = 180 + ph[i-1] + w*(ph[i] - ph[i-1])
        let found = 1
      end
    end
    let i = i + 1
  end
  let rr0 = real(rr[0])
  if rr0 > 0
    let pm = 0
  end
  if found = 0
    let pm = 0
  end
  let pmv[k] = pm
  let ugv[k] = ugf/1e6
  if k = 0
    let loop_gain_hi = mg[0]
    let rr_dc_hi = rr0
  else
    let loop_gain_lo = mg[0]
    let rr_dc_lo = rr0
  end
  let k = k + 1
end
let pm_deg_hi = pmv[0]
let pm_deg_lo = pmv[1]
let ugf_mhz_hi = ugv[0]
let ugf_mhz_lo = ugv[1]
let pm_deg = vecmin(pmv)
let ugf_mhz = vecmax(ugv)
echo "loop_gain_hi = $&loop_gain_hi"
echo "loop_gain_lo = $&loop_gain_lo"
echo "rr_dc_hi = $&rr_dc_hi"
echo "rr_dc_lo = $&rr_dc_lo"
echo "ugf_mhz_hi = $&ugf_mhz_hi"
echo "ugf_mhz_lo = $&ugf_mhz_lo"
echo "pm_deg_hi = $&pm_deg_hi"
echo "pm_deg_lo = $&pm_deg_lo"
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
.endc
.end
