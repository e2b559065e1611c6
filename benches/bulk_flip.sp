Bulk flip: whole circuit, two flips from near steady state
* ============================================================================
* bulk_flip.sp   bulk-range flips with C_T preset near steady state
* ============================================================================
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/sshc_top.spice
.param vdd = 3.0
.param vddl = 1.8

* ---- piezo: conducting, crossings at 420 us and 2.92 ms -------------------------------------
* The lead-in starts at about 8.9 uA, clear of COND's rise, also as the model fits it from a
* MEMS half cycle (7.3 uA at tt), and long enough for the 32-clock blanking to end with COND
* still high. model_agree starts the model from this preset.
.param vct = {0.4975 * vdd}
ip   vn vp dc 0 sin(0 17.7u 200 0 0 149.76)
cp   vp vn 4.7n
rp   vp vn 10meg

* ---- storage rail, logic rail, external C_T ---------------------------------------------------
cs    vs 0 1u
vvddl vddl_s 0 pwl(0 0 3u {vddl})
rvddl vddl_s vddl 10
cvddl vddl 0 100p
cx    ctx 0 470n

* ---- clock, enable, range -------------------------------------------------------------------
vclk   clk_s 0 pulse(0 {vddl} 100n 2n 2n 248n 500n)
rclk   clk_s clk 50
ven    en_s 0 pwl(0 0 4u 0 4.002u {vddl})
ren    en_s en 50
vrange range_s 0 {vddl}
rrange range_s range 50

* ---- device under test ----------------------------------------------------------------------
xafe vp vn vs 0 vddl ctx phi_p_l phi_0_l phi_n_l sr_l flip_l cond_l pol_l vddl_ok restart en range sshc_afe
.include seq_rtl.inc
* SR 50 ns behind the phases, the driver skew the channels may have
.param sr_skew = 50n

* conducting start, C_T near its bulk steady state
.ic v(vs)={vdd} v(vp)={vdd + 0.05} v(vn)=0 v(ctx)={vct} v(xafe.cta)={vct}

.option klu
.control
set num_threads=1
save v(vp) v(vn) v(vs) v(ctx) v(vddl) v(cond_l) v(xafe.cta) v(xafe.xcore.g1) v(xafe.xcore.g2)
+ v(xafe.xcore.g3) v(xafe.xcore.g4) v(xafe.xcore.g5) v(xafe.xcore.gsr) i(v.xafe.vprobe_ibok)
+ v(xafe.xcore.vb)
+ v(xafe.xcore.xd1_gi) v(xafe.xcore.xd1_x) v(xafe.xcore.xd1_bt) v(xafe.xcore.xd1_bb) v(xafe.xcore.xd1_inb) v(xafe.xcore.xd1_on) v(xafe.xcore.xd1_offd)
+ v(xafe.xcore.xd5_gi) v(xafe.xcore.xd5_x) v(xafe.xcore.xd5_bt) v(xafe.xcore.xd5_bb) v(xafe.xcore.xd5_inb) v(xafe.xcore.xd5_on) v(xafe.xcore.xd5_offd)
+ v(xafe.xcore.xdr_gi) v(xafe.xcore.xdr_x) v(xafe.xcore.xdr_bt) v(xafe.xcore.xdr_bb) v(xafe.xcore.xdr_inb) v(xafe.xcore.xdr_on) v(xafe.xcore.xdr_offd)
tran 5n 2.95m 1u 50n

* flip record for the measurement
let g1 = v(xafe.xcore.g1)
let g2 = v(xafe.xcore.g2)
let g3 = v(xafe.xcore.g3)
let g4 = v(xafe.xcore.g4)
let g5 = v(xafe.xcore.g5)
let cta = v(xafe.cta)
set wr_singlescale
set wr_vecnames
wrdata bulk_flip.txt vp vn cta g1 g2 g3 g4 g5 vs

* self-checks: conducting before the first crossing, bias alive throughout
meas tran cond_pre max v(cond_l) from=5u to=420u
meas tran vddl_pre find v(vddl) at=50u
let cond_rose = cond_pre gt vddl_pre/2
echo cond_rose = $&cond_rose
meas tran ib_min min i(v.xafe.vprobe_ibok) from=5u to=2.95m
let ibias_min_na = 1e9 * ib_min
echo ibias_min_na = $&ibias_min_na

* gate stress
source benches/gate_stress.ctl
.endc
.end
