* houmz_coil: shunt-peaking coil
.subckt houmz_coil a b l=0.2n
L1 a m {l}
* series loss for a Q of 10 at 14 GHz, the Nyquist frequency of 28 GBd (the kit has no inductor model)
R1 m b {2*3.14159265*14e9*l/10}
.ends houmz_coil
