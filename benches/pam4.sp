HOUMZ pam4: 28 GBd PRBS7 PAM4, eye ratio at 2.4 Vppd and RLM at 2.0 Vppd, maximum gain control
.param amp=1 vgcv={vdd}
.include benches/pam4_body.inc
.end
