MEMS flip: whole circuit, 10 flips, 470 nF fitted on CTX
* ============================================================================
* mems_flip.sp   whole SSHC circuit flipping a MEMS piezo
* ============================================================================
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/sshc_top.spice
.param vdd = 3.0
.param vddl = 1.8

* ---- piezo: I_P at its peak at t = 0, first crossing at 25 us --------------------------------
ip   vn vp dc 0 sin(0 18.8u 10k 0 0 90)
cp   vp vn 100p
rp   vp vn 10meg

* ---- storage rail, logic rail, external C_T ---------------------------------------------------
cs   vs 0 1u
vvddl vddl_s 0 pwl(0 0 3u {vddl})
rvddl vddl_s vddl 10
cvddl vddl 0 100p
cx   ctx 0 470n

* ---- clock, enable, range -------------------------------------------------------------------
vclk  clk_s 0 pulse(0 {vddl} 100n 2n 2n 248n 500n)
rclk  clk_s clk 50
ven   en_s 0 pwl(0 0 4u 0 4.002u {vddl})
ren   en_s en 50
vrange range 0 0

* ---- device under test ----------------------------------------------------------------------
xafe vp vn vs 0 vddl ctx phi_p_l phi_0_l phi_n_l sr_l flip_l cond_l pol_l vddl_ok restart en range sshc_afe
.include seq_rtl.inc

* conducting start: V_PT = V_S, C_T empty, bias on
* VDDL ramps up from 0 V and VDDL-good has no nodeset, so the detector must rise by itself.
.ic v(vs)={vdd} v(vp)={vdd+0.05} v(vn)=0 v(ctx)=0 v(xafe.cta)=0

.option klu
.control
set num_threads=1
save v(vp) v(vn) v(vs) v(xafe.cta) v(xafe.xcore.g1) v(xafe.xcore.g2) v(xafe.xcore.g3)
+ v(xafe.xcore.g4) v(xafe.xcore.g5) v(xafe.xcore.gsr) v(ctx) v(cond_l) v(flip_l) v(xafe.vr) v(xafe.spg) v(vddl) i(v.xafe.vprobe_ibok)
+ v(xafe.xcore.vb) v(vddl_ok)
+ v(xafe.xcore.xd1_gi) v(xafe.xcore.xd1_x) v(xafe.xcore.xd1_bt) v(xafe.xcore.xd1_bb) v(xafe.xcore.xd1_inb) v(xafe.xcore.xd1_on) v(xafe.xcore.xd1_offd)
+ v(xafe.xcore.xd5_gi) v(xafe.xcore.xd5_x) v(xafe.xcore.xd5_bt) v(xafe.xcore.xd5_bb) v(xafe.xcore.xd5_inb) v(xafe.xcore.xd5_on) v(xafe.xcore.xd5_offd)
+ v(xafe.xcore.xdr_gi) v(xafe.xcore.xdr_x) v(xafe.xcore.xdr_bt) v(xafe.xcore.xdr_bb) v(xafe.xcore.xdr_inb) v(xafe.xcore.xdr_on) v(xafe.xcore.xdr_offd)
tran 5n 500u 1u 50n

* flip record for the measurement
let g1 = v(xafe.xcore.g1)
let g2 = v(xafe.xcore.g2)
let g3 = v(xafe.xcore.g3)
let g4 = v(xafe.xcore.g4)
let g5 = v(xafe.xcore.g5)
let cta = v(xafe.cta)
set wr_singlescale
set wr_vecnames
wrdata mems_flip.txt vp vn cta g1 g2 g3 g4 g5 vs

* self-checks: conducting before the first crossing, bias alive after the last flip
meas tran cond_pre max v(cond_l) from=5u to=25u
meas tran vddl_pre find v(vddl) at=20u
let cond_rose = cond_pre gt vddl_pre/2
echo cond_rose = $&cond_rose
meas tran ib_min min i(v.xafe.vprobe_ibok) from=1u to=500u
let ibias_min_na = ib_min * 1e9
echo ibias_min_na = $&ibias_min_na

* gate stress
source benches/gate_stress.ctl
.endc
.end
