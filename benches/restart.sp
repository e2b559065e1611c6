Restart: from rest with V_S above the swing, then I_P cut mid-conduction
* ============================================================================
* restart.sp   restart from rest and I_P cut, whole circuit
* ============================================================================
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/sshc_top.spice
.param vdd  = 3.0
.param vddl = 1.8

* The piezo starts swinging at its open-circuit amplitude (2.99 V), below V_S, so only the
* restart timer can start flipping. EN toggles and VDDL ramps and dips take too long for CI
* and run in restart_long and restart_ramp (make restart-long).

* ---- piezo: V_PT = -2.99 V at t = 0 ---------------------------------------------------------
bip  vn vp i = 18.8u * sin(6.2831853*10k*time) * (1 - v(cut))
cp   vp vn 100p
rp   vp vn 10meg

* ---- storage rail from a source, logic rail, external C_T -------------------------------------
vvs   vs_s 0 {vdd}
rvs   vs_s vs 1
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
vrange range 0 0

* ---- device under test ----------------------------------------------------------------------
xafe vp vn vs 0 vddl ctx phi_p_l phi_0_l phi_n_l sr_l flip_l cond_l pol_l vddl_ok restart en range sshc_afe
.include seq_rtl.inc

.ic v(vs)={vdd} v(vp)=0 v(vn)=2.99 v(xafe.cta)=0 v(ctx)=0

* ---- bench logic: I_P cut 15 us after the first COND rise from 350 us ------------------------
* The sequencer has armed by then, so the cut ends a conduction as a crossing would.
varm   arm_a 0 pwl(0 0 350u 0 350.01u 1)
aarm   [arm_a] [d_arm] arm_adc
.model arm_adc adc_bridge in_low=0.5 in_high=0.5
acut_f d_arm d_cond NULL NULL d_cutq NULL ev_ff
acut_d d_cutq d_cut ev_15u
acut_o [d_cut] [cut] ev_dac
.model ev_ff  d_dff ic=0 clk_delay=1n set_delay=1n reset_delay=1n rise_delay=1n fall_delay=1n
.model ev_15u d_buffer rise_delay=15u fall_delay=1n
.model ev_dac dac_bridge out_low=0 out_high=1 t_rise=100n t_fall=100n

.option reltol=1e-4 klu
.control
set num_threads=1
save v(cut) v(restart) v(cond_l) v(flip_l) v(vddl) v(vp) v(vn) v(vs) v(xafe.cta)
+ v(xafe.xcore.g1) v(xafe.xcore.g2) v(xafe.xcore.g3) v(xafe.xcore.g4) v(xafe.xcore.g5)
+ i(vvs) i(v.xafe.vprobe_ibok)
tran 5n 640u 1u 25n

let n = length(time)
let late = time[1,n-1]
meas tran vddl_mid find v(vddl) at=5u
let vth = vddl_mid/2

* ---- flips: the timer's, conduction after it, and after the cut ---------------------------------
let t_cut = vecmin(time + (v(cut) lt 0.5))
let fl = v(flip_l) gt vth
let fl_up = fl[1,n-1] gt fl[0,n-2]
let flips_rest = floor(mean(fl_up * (late lt t_cut)) * (n - 1) + 0.5)
let flips_after_cut = floor(mean(fl_up * (late gt t_cut)) * (n - 1) + 0.5)
let t_first_flip = vecmin(late + (fl_up eq 0))
let t_wake_us = (t_first_flip - 2u) * 1e6
let co = v(cond_l) gt vth
let co_up = co[1,n-1] gt co[0,n-2]
let cond_before_wake = floor(mean(co_up * (late lt t_first_flip)) * (n - 1) + 0.5)
let cond_after_wake = floor(mean(co_up * (late gt t_first_flip) * (late lt t_cut)) * (n - 1) + 0.5)
echo flips_rest = $&flips_rest
echo flips_after_cut = $&flips_after_cut
echo t_wake_us = $&t_wake_us
echo cond_before_wake = $&cond_before_wake
echo cond_after_wake = $&cond_after_wake
let hang = (flips_rest lt 2) + (cond_after_wake lt 1) + (flips_after_cut lt 1) + (t_cut gt 1)
let hang = hang gt 0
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

* ---- V_S current after the cut: from 20 us after the flip that follows it to the next wake --------------
* The window must hold COND low and the bias alive, or the figure is withheld.
let fl_dn = fl[1,n-1] lt fl[0,n-2]
let t0 = vecmin(late + ((fl_dn * (late gt t_cut)) eq 0)) + 20u
let rs = v(restart) gt vth
let rs_up = rs[1,n-1] gt rs[0,n-2]
let t1 = vecmin(late + ((rs_up * (late gt t0)) eq 0)) - 2u
let t_end = time[n-1]
if t1 gt t_end
  let t1 = t_end
end
if t0 lt t1 - 20u
  meas tran ivs_cut avg i(vvs) from=$&t0 to=$&t1
  meas tran cond_cut max v(cond_l) from=$&t0 to=$&t1
  meas tran ib_cut min i(v.xafe.vprobe_ibok) from=$&t0 to=$&t1
  let iq_cut_ua = -ivs_cut * 1e6
  let window_us = (t1 - t0) * 1e6
  let ibias_na = ib_cut * 1e9
  let t_cut_us = t_cut * 1e6
  let t_window_us = t0 * 1e6
  echo t_cut_us = $&t_cut_us
  echo t_window_us = $&t_window_us
  echo window_us = $&window_us
  echo ibias_na = $&ibias_na
  if cond_cut lt vth and ibias_na gt 5
    echo iq_cut_ua = $&iq_cut_ua
  else
    echo restart: COND high or bias dead after the cut, iq_cut_ua withheld
  end
else
  echo restart: no window after the cut, iq_cut_ua withheld
end
.endc
.end
