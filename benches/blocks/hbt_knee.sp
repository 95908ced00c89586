HOUMZ npn13G2 knee: gm against VCE at the output stage's peak current density
VC c 0 1.0
VB b 0 0.88 ac 1
XQ c b 0 0 npn13G2 Nx=10
.control
set num_threads=1
set failed = 0
set knee = 1.0

* hold IC at 18 mA (1.8 mA a stripe), read gm at 1 GHz, from 1.0 V down
foreach vx 1.0 0.8 0.7 0.6 0.55 0.52 0.5 0.48 0.46 0.44 0.42 0.4 0.35
 alter vc dc = $vx
 dc vb 0.75 1.05 1m
 let ic = -i(vc)
 meas dc vb_peak find v(b) when ic=18m
 alter vb dc = vb_peak
 set vbs = "$&vb_peak"
 ac lin 1 1e9 1e9
 let g = mag(-i(vc))
 let g0 = g
 if $vx = 1.0
  set plateau = "$&g0"
 end
 let ratio = g0/$plateau
 echo "vce $vx V: vbe $vbs V, gm $&g0 S, $&ratio of the gm at 1.0 V"

 * knee: the smallest VCE above the first one with gm 1 % down
 if ratio < 0.99
  set failed = 1
 end
 if $failed = 0
  set knee = $vx
 end
end
echo "knee_vce = $knee"
.endc
.end
