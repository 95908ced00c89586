fe_cm: CM loop stability, signed return ratio broken at cm (IN + VGA + BUF + OUT's bottom pair)
* Method: the loop is broken at cm by a 1 GH inductor (closes the loop at DC, so the operating
* point is the closed loop's) from CM's output (cmo) to the VGA's cm input (cmv), and a 1 F
* capacitor from an AC source into cmv. The VGA's cm input is MOS gates only, so the break adds
* no loading: return ratio T = -v(cmo)/v(cmv); T > 0 at DC for negative feedback.
* Phase margin = 180 + phase(T) at |T| = 1; a DC return that is not positive prints 0.
* Sources: 50 ohm each at the pads' DC level (VCC), 50 fF pad estimate a side.
* VGA loads: coil model L1 (series L and R = 2 pi 14 GHz L / 10) from lp/ln to VCC.
* BUF load: OUT's bottom pair stood in by two npn13G2 followers (3 x Nx=10 each, 30 mA ideal
* bench tails), plus 150 fF and 1 mA a side for the rest of OUT's inputs.
.include cells/houmz_in.spice
.include cells/houmz_vga.spice
.include cells/houmz_buf.spice
.include cells/houmz_cm.spice
.param l1=200p
.param rl1={2*3.14159265*14e9*l1/10}
.param vgcv={vdd}

VCC vcc 0 {vdd}
* VCCO and VCC set the CM target (0.068 VCCO + 0.103 VCC)
VCCO vcco 0 {vcco}
* separate rails a block, to read each block's current
VIN vccin 0 {vdd}
VVG vccvg 0 {vdd}
VBF vccbf 0 {vdd}
VCMR vcccm 0 {vdd}
VL1 vccl 0 {vdd}
VGC vgc 0 {vgcv}
* pads: 50 ohm sources at VCC (no signal)
VSP sp 0 dc {vdd}
VSN sn 0 dc {vdd}
RSP sp inp 50
RSN sn inn 50
CPP inp 0 50f
CPN inn 0 50f
* ib of each block: ideal 100 uA from VCC
IIN vcc ibin 100u
IVG vcc ibvg 100u
IBF vcc ibbf 100u
ICM vcc ibcm 100u
XIN inp inn iop ion ibin vccin 0 houmz_in
XVGA iop ion vop von lp ln vgc cmv ibvg vccvg 0 houmz_vga
XBUF vop von bop bon ibbf vccbf 0 houmz_buf
XCM ecm cmo ibcm vcccm vcco 0 houmz_cm
* loop break
LBRK cmo cmv 1e9
CBRK vinj cmv 1
VINJ vinj 0 dc 0 ac 1
* coil L1, one a side
L1P vccl l1p {l1}
R1P l1p lp {rl1}
L1N vccl l1n {l1}
R1N l1n ln {rl1}
* OUT's bottom pair stand-in: collectors at 1.8 V (bench), 30 mA ideal tails, ecm via 2 x 2 kohm
VBC vbc 0 1.8
XQBP1 vbc bop ebp 0 npn13G2 Nx=10
XQBP2 vbc bop ebp 0 npn13G2 Nx=10
XQBP3 vbc bop ebp 0 npn13G2 Nx=10
XQBN1 vbc bon ebn 0 npn13G2 Nx=10
XQBN2 vbc bon ebn 0 npn13G2 Nx=10
XQBN3 vbc bon ebn 0 npn13G2 Nx=10
IBP ebp 0 30m
IBN ebn 0 30m
XREP ebp ecm 0 rppd w=1u l=7.4u
XREN ebn ecm 0 rppd w=1u l=7.4u
* rest of OUT's inputs: 150 fF and 1 mA a side
CLP bop 0 150f
CLN bon 0 150f
ILP bop 0 1m
ILN bon 0 1m

.control
set num_threads=1
op
let x = v(ecm)
echo "ecm_v = $&x"
let x = v(cmo)
echo "cm_v = $&x"
ac dec 50 1 1e10
let t = -v(cmo)/v(cmv)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac t_dc_db find tdb at=10
let tre = real(t)
meas ac t_dc_re find tre at=10
meas ac ugf when tdb=0 fall=1
meas ac ph_ugf find tph when tdb=0 fall=1
let pm = 180 + ph_ugf
if t_dc_re <= 0
  let pm = 0
end
let x = ugf/1e6
echo "cm_loop_dc_db = $&t_dc_db"
echo "cm_ugf_mhz = $&x"
echo "cm_pm_deg = $&pm"
* gain margin: |T| where the phase reaches -180
meas ac f180 when tph=-180 fall=1
meas ac tdb180 find tdb at=f180
let gm = -tdb180
echo "cm_gm_db = $&gm"
.endc
.end
