Restart, long part: VDDL ramped in 1 ms with EN high
* ============================================================================
* restart_ramp.sp   slow VDDL ramp under a conducting piezo
* ============================================================================
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/sshc_top.spice
.param vdd  = 3.0
.param vddl = 1.8

* The bridge rectifies while VDDL is below its good level, and flipping must start once
* it is good, with no two phases at once on the way.

* ---- piezo: I_P at its peak at t = 0, first crossing at 25 us ----------------------------------
ip   vn vp dc 0 sin(0 18.8u 10k 0 0 90)
cp   vp vn 100p
rp   vp vn 10meg

* ---- storage rail, logic rail ramped in 1 ms, EN following it ---------------------------------
vvs   vs_s 0 {vdd}
rvs   vs_s vs 1
cs    vs 0 1u
vvddl vddl_s 0 pwl(0 0 1m {vddl})
rvddl vddl_s vddl 10
cvddl vddl 0 100p
ren   vddl_s en 50
cx    ctx 0 470n

* ---- clock, range -------------------------------------------------------------------------------
vclk  clk_s 0 pulse(0 {vddl} 100n 2n 2n 248n 500n)
rclk  clk_s clk 50
vrange range 0 0

* ---- device under test ----------------------------------------------------------------------
xafe vp vn vs 0 vddl ctx phi_p_l phi_0_l phi_n_l sr_l flip_l cond_l pol_l vddl_ok restart en range sshc_afe
.include seq_rtl.inc

.ic v(vs)={vdd} v(vp)={vdd+0.05} v(vn)=0 v(ctx)=0 v(xafe.cta)=0

.option reltol=1e-4 klu
.control
set num_threads=1
save v(vddl) v(vddl_ok) v(flip_l) v(cond_l) v(vp) v(vn) v(vs) v(xafe.cta) v(xafe.okh)
+ v(xafe.xcore.g1) v(xafe.xcore.g2) v(xafe.xcore.g3) v(xafe.xcore.g4) v(xafe.xcore.g5)
tran 5n 1.25m 1u 25n

let n = length(time)
let late = time[1,n-1]
let vth = 0.9

* ---- VDDL-good and flips after it ----------------------------------------------------------------
meas tran t_ok when v(xafe.okh)=1.5 rise=1
meas tran vddl_ok_v find v(vddl) at=t_ok
let t_ok_us = t_ok * 1e6
echo t_ok_us = $&t_ok_us
echo vddl_at_ok_v = $&vddl_ok_v
let fl = v(flip_l) gt vth
let fl_up = fl[1,n-1] gt fl[0,n-2]
let flips = floor(mean(fl_up) * (n - 1) + 0.5)
let flips_before_ok = floor(mean(fl_up * (late lt t_ok)) * (n - 1) + 0.5)
echo flips = $&flips
echo flips_before_ok = $&flips_before_ok
let hang = (flips - flips_before_ok) lt 2
echo hang = $&hang

* ---- two phases at once, from the switch gates ------------------------------------------------------
* A switch is on while its gate is over its lower channel terminal by 10 % of V_S.
let vp = v(vp)
let vn = v(vn)
let cta = v(xafe.cta)
let von = 0.1 * v(vs)
let low1 = vp * (vp lt cta) + cta * (vp ge cta)
let low2 = vn * (vn lt 0)
let low3 = vp * (vp lt vn) + vn * (vp ge vn)
let low4 = vp * (vp lt 0)
let low5 = vn * (vn lt cta) + cta * (vn ge cta)
let on_p = (((v(xafe.xcore.g1) - low1) gt von) + ((v(xafe.xcore.g2) - low2) gt von)) gt 0
let on_0 = (v(xafe.xcore.g3) - low3) gt von
let on_n = (((v(xafe.xcore.g4) - low4) gt von) + ((v(xafe.xcore.g5) - low5) gt von)) gt 0
let two_phases = vecmax((on_p + on_0 + on_n) gt 1)
echo two_phases = $&two_phases
.endc
.end
