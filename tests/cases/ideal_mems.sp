ideal SSHC, MEMS case: C_T = C_P, 10 flips
* ============================================================================
* ideal_mems.sp   ideal netlist, MEMS case, 10 flips
* ============================================================================
.param ct=100p
.include ideal_sshc.cir
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20n 200u 0 50n uic
wrdata ideal_mems.txt v(vp) v(vn) v(cta) v(g1) v(g2) v(g3) v(g4) v(g5) v(vs)
quit
.endc
.end
