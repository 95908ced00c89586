HOUMZ pam4_lo: 28 GBd PRBS7 PAM4, eye ratio at 2.4 Vppd and RLM at 2.0 Vppd, lowest gain control
* The VGA's headroom is least at reduced gain, where its input swing is largest.
.param amp=1 vgcv=0
.include benches/pam4_body.inc
.end
