ideal SSHC, bulk case: C_T = 100 C_P, run to convergence (400 flips)
* ============================================================================
* ideal_bulk.sp   ideal netlist, bulk case, 400 flips
* ============================================================================
.param ct=10n
.include ideal_sshc.cir
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20n 8000u 0 50n uic
wrdata ideal_bulk.txt v(vp) v(vn) v(cta) v(g1) v(g2) v(g3) v(g4) v(g5) v(vs)
quit
.endc
.end
