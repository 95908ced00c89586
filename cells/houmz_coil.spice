* houmz_coil: lumped model of a shunt-peaking coil, outside the drawn core.
* The kit has no inductor model; the coil is L in series with its loss, sized for a Q of 10
* at 14 GHz (the Nyquist frequency of 28 GBd): R = 2*pi*14GHz*L/10.
* Ports: a b.  Parameter: l (henry).
.subckt houmz_coil a b l=0.2n
L1 a m {l}
R1 m b {2*3.14159265*14e9*l/10}
.ends houmz_coil
