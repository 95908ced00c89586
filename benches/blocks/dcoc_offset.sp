HOUMZ DCOC block: residual output offset of the closed loop from DCOC's own mismatch
* One operating point a mismatch sample. The driver is the bench-only stand-in of dcoc_loop.sp
* (ideal 13 V/V from IN's op/on to sp/sn, no offset of its own), so v(sp,sn) is the offset the
* loop leaves: DCOC's input-referred offset times T/(1+T).
.include cells/houmz_dcoc.spice
Vcc   vcc  0 {vdd}
Vcco  vcco 0 {vcco}
* BIAS stand-in: 100 uA from VCC into ib
Iib   vcc  ib 100u
* output DC level: 30 mA through the back-termination rppd (50 ohm, 25 um wide)
Icm   cmo  0 30m
XRBT  vcco cmo 0 rppd w=25u l=4.54u
* driver stand-in (bench only): 13 V/V differential
Esp   sp cmo op on 6.5
Esn   sn cmo on op 6.5
* IN's op/on: 90 ohm to VCC - 1.13 V (2.17 V at tt)
Vop   ops  0 {vdd-1.13}
Rop   ops  op 90
Ron   ops  on 90
XD    sp sn op on ib vcc vcco 0 houmz_dcoc
.control
set num_threads=1
save sp sn op on
op
let vos_mv = (v(sp) - v(sn))*1000
let vos_abs_mv = abs(vos_mv)
echo "vos_mv = $&vos_mv"
echo "vos_abs_mv = $&vos_abs_mv"
.endc
.end
