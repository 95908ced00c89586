HOUMZ DCOC block: loading on the 28 GBd path at cp/cn and sp/sn; pre-filter and low-pass corners
* cp/cn and sp/sn held by ideal sources at their DC levels (bench only); the AC current each draws
* at 14 GHz (the Nyquist frequency) gives its shunt capacitance, C = Im(Y) / (2 pi f).
* Then a sweep: the pre-filter's -3 dB frequency (sp to the follower base) and the low-pass's
* (differential, the follower sinks' taps to the first stage's gates).
.include cells/houmz_dcoc.spice
Vcc   vcc  0 {vdd}
Vcco  vcco 0 {vcco}
Iib   vcc  ib 100u
* output DC level: 30 mA through the back-termination rppd (50 ohm, 25 um wide)
Icm   cmo  0 30m
XRBT  vcco cmo 0 rppd w=25u l=4.54u
Vsp   sp   cmo dc 0 ac 1
Vsn   sn   cmo dc 0
* cp/cn at IN's op/on level (2.17 V at tt; DCOC's own quiescent current there is about 10 uA)
Vcp   cp   0 dc {vdd-1.13} ac 1
Vcn   cn   0 dc {vdd-1.13}
XD    sp sn cp cn ib vcc vcco 0 houmz_dcoc
.control
set num_threads=1
save all
ac lin 1 14g 14g
let c_cp_ff = -imag(i(Vcp))/(2*pi*14e9)*1e15
let g_cp_us = -real(i(Vcp))*1e6
let c_sp_ff = -imag(i(Vsp))/(2*pi*14e9)*1e15
let g_sp_us = -real(i(Vsp))*1e6
echo "c_cp_ff = $&c_cp_ff"
echo "g_cp_us = $&g_cp_us"
echo "c_sp_ff = $&c_sp_ff"
echo "g_sp_us = $&g_sp_us"
ac dec 50 1k 1g
let hpf = mag(v(xd.bp))
let hlp = mag((v(xd.gp) - v(xd.gn)) / (v(xd.ep2) - v(xd.en2)))
meas ac prefilter_hz when hpf=0.70711 fall=1
meas ac lowpass_hz when hlp=0.70711 fall=1
let prefilter_mhz = prefilter_hz/1e6
let lowpass_khz = lowpass_hz/1e3
echo "prefilter_mhz = $&prefilter_mhz"
echo "lowpass_khz = $&lowpass_khz"
.endc
.end
