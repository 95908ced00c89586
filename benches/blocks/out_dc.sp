HOUMZ OUT block: operating point and small-signal gain
.param vin_cm=1.58
.include benches/houmz_line.inc
VCCO vcco 0 {vcco}
VIP sip 0 dc {vin_cm} ac 0.5 pulse({vin_cm-0.1425} {vin_cm+0.1425} 100p 8p 8p 27.7p 285.7p)
VIN sin 0 dc {vin_cm} ac -0.5 pulse({vin_cm+0.1425} {vin_cm-0.1425} 100p 8p 8p 27.7p 285.7p)
RSP sip ip 15
RSN sin in 15
IB vcco ib 100u
XOUT ip in op on lp ln ecm ib vcco 0 houmz_out
LA lp vcco 0.2n
LB ln vcco 0.2n
CPA op 0 50f
CPB on 0 50f
XTA op tpa houmz_line50
XTB on tpb houmz_line50
RT tpa tpb 100
.control
set num_threads=1
op
print v(ecm) v(xout.ea) v(xout.c1a) v(xout.b2a) v(xout.c2a) v(xout.b3a) v(op) v(xout.t2) v(xout.t3) v(xout.b2m) v(xout.b3m) v(xout.tb)
print i(VCCO) @q.xout.xq1a1.qnpn13g2[ic]
let vce1 = v(xout.c1a)-v(xout.ea)
let vce2 = v(xout.c2a)-v(xout.c1a)
let vce3 = v(op)-v(xout.c2a)
print vce1 vce2 vce3
print v(xout.xa) v(xout.ya1) v(xout.ya2) v(xout.exa) v(xout.eya) v(xout.ch)
ac dec 20 1e8 100e9
let g = v(tpa,tpb)
let gdb = db(mag(g))
meas ac g1g find gdb at=1e9
meas ac gmax max gdb
let g3 = g1g-3
meas ac bw when gdb=g3 fall=last
let gb2 = v(xout.b2a,xout.b2b)/v(op,on)
let gb3 = v(xout.b3a,xout.b3b)/v(op,on)
let m2 = mag(gb2)
let m3 = mag(gb3)
let q2 = 180/pi*ph(gb2)
let q3 = 180/pi*ph(gb3)
meas ac r2 find m2 at=1e9
meas ac r3 find m3 at=1e9
meas ac p2 find q2 at=14e9
meas ac p3 find q3 at=14e9
meas ac r2h find m2 at=14e9
meas ac r3h find m3 at=14e9
let ke = mag(v(xout.ea,xout.eb)/v(op,on))
meas ac k find ke at=1e9
foreach vc 4.75 5.0 5.25
 alter vcco dc = $vc
 op
 let vce1 = v(xout.c1a)-v(xout.ea)
 let vce2 = v(xout.c2a)-v(xout.c1a)
 let vce3 = v(op)-v(xout.c2a)
 let vceh = v(xout.ch)-v(xout.tb)
 let vcef = v(xout.t3)-v(xout.t2)
 echo "vcco $vc: vce1 $&vce1 vce2 $&vce2 vce3 $&vce3 helper $&vceh follower $&vcef t2 $&v(xout.t2) ic1 $&@q.xout.xq1a1.qnpn13g2[ic]"
end
alter vcco dc = 5.0
tran 0.5p 700p
let v1 = v(xout.c1a)-v(xout.ea)
let v2 = v(xout.c2a)-v(xout.c1a)
let v3 = v(op)-v(xout.c2a)
let w1 = v(xout.c1b)-v(xout.eb)
let w2 = v(xout.c2b)-v(xout.c1b)
let w3 = v(on)-v(xout.c2b)
let y3 = v(xout.b3a)-v(xout.ya2)
meas tran v1max max v1 from=150p
meas tran v2max max v2 from=150p
meas tran v3max max v3 from=150p
meas tran v1min min v1 from=150p
meas tran v2min min v2 from=150p
meas tran v3min min v3 from=150p
meas tran w1max max w1 from=150p
meas tran w2max max w2 from=150p
meas tran w3max max w3 from=150p
meas tran y3max max y3 from=150p
let vd = v(tpa)-v(tpb)
meas tran smax max vd from=150p
meas tran smin min vd from=150p
.endc
.end
