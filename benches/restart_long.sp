Restart, long part: from rest, EN toggled, VDDL ramped and dipped, I_P cut
* ============================================================================
* restart_long.sp   EN toggled, VDDL dipped, restart and cut
* ============================================================================
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/sshc_top.spice
.param vdd  = 3.0
.param vddl = 1.8

* Three whole circuits run side by side behind one three-copy RTL instance, because Icarus
* runs once in an ngspice process. Each disturbance is fired by the sequencer's own phase
* edge through bench logic, so that it lands in the intended phase at every corner.

* ---- one case: piezo, rails, the analog front end and the sequencer's buffers --------------------
* rest=1 starts the piezo swinging at its open-circuit amplitude, below V_S; rest=0 starts it
* conducting with I_P at its peak (first crossing at 25 us). cut is 0 or 1 V.
.subckt rcase clk en vddl_s cut cond_l pol_l vddl_ok restart
+             phi_p_r phi_0_r phi_n_r sr_r flip_r  rest=0
.param fp  = 10k
.param ipk = 18.8u
.param ph  = {rest ? 0 : 1.5707963}
bip   vn vp i = {ipk} * sin(6.2831853*{fp}*time + {ph}) * (1 - v(cut))
cp    vp vn 100p
rp    vp vn 10meg

vvs   vs_s 0 {vdd}
rvs   vs_s vs 1
cs    vs 0 1u
rvddl vddl_s vddl 10
cvddl vddl 0 100p
cx    ctx 0 470n
vrange range 0 0

xafe vp vn vs 0 vddl ctx phi_p_l phi_0_l phi_n_l sr_l flip_l cond_l pol_l vddl_ok restart en range sshc_afe

xbuf_p phi_p_r 0 0 vddl vddl phi_p_l sky130_fd_sc_hd__buf_2
xbuf_0 phi_0_r 0 0 vddl vddl phi_0_l sky130_fd_sc_hd__buf_2
xbuf_n phi_n_r 0 0 vddl vddl phi_n_l sky130_fd_sc_hd__buf_2
xbuf_s sr_r    0 0 vddl vddl sr_l    sky130_fd_sc_hd__buf_2
xbuf_f flip_r  0 0 vddl vddl flip_l  sky130_fd_sc_hd__buf_2
.ends rcase

* ---- cases ------------------------------------------------------------------------------------
* rest: from rest, V_S above the swing, the timer must start flipping; I_P is then cut
* 15 us into a conduction and the V_S current is taken before the next wake.
* en: conducting start; EN low for 3 us from the first flip's phi_0, then VDDL dipped in
* the phi_p of the first flip 40 us or more later.
* vddl: VDDL ramped in 10 us with EN high; VDDL dipped in the first flip's phi_0, then in
* the phi_n of the first flip 40 us or more later.
xrest clk en_rest vddl_rest cut_rest cond_rest pol_rest ok_rest rs_rest
+     pp_rest p0_rest pn_rest sr_rest fl_rest rcase rest=1
xen   clk en_en   vddl_en   0        cond_en   pol_en   ok_en   rs_en
+     pp_en   p0_en   pn_en   sr_en   fl_en   rcase rest=0
xvddl clk en_vddl vddl_vddl 0        cond_vddl pol_vddl ok_vddl rs_vddl
+     pp_vddl p0_vddl pn_vddl sr_vddl fl_vddl rcase rest=0

* rest: V_PT = -2.99 V at t = 0, as the open-circuit swing; the others conduct (V_PT = V_S)
.ic v(xrest.vs)={vdd} v(xrest.vp)=0 v(xrest.vn)=2.99 v(xrest.xafe.cta)=0 v(xrest.ctx)=0
.ic v(xen.vs)={vdd} v(xen.vp)={vdd+0.05} v(xen.vn)=0 v(xen.xafe.cta)=0 v(xen.ctx)=0
.ic v(xvddl.vs)={vdd} v(xvddl.vp)={vdd+0.05} v(xvddl.vn)=0 v(xvddl.xafe.cta)=0 v(xvddl.ctx)=0

* ---- clock, logic rails and enables -------------------------------------------------------------
vclk      clk_s 0 pulse(0 {vddl} 100n 2n 2n 248n 500n)
rclk      clk_s clk 50
* VDDL ramps up from 0 V in every case, and VDDL-good has no nodeset
vvddl_r   vddl_rest 0 pwl(0 0 1.5u {vddl})
ven_r     en_rest_s 0 pwl(0 0 2u 0 2.002u {vddl})
ren_r     en_rest_s en_rest 50
ven_base  en_base 0 pwl(0 0 2u 0 2.002u {vddl})
ben_e     en_en_s 0 v = v(en_base) - {vddl}*v(enpulse_en)
ren_e     en_en_s en_en 50
bvddl_e   vddl_en 0 v = v(vddl_rest) - {0.85*vddl}*v(dip_en)
vramp     vddl_ramp 0 pwl(0 0 10u {vddl})
bvddl_v   vddl_vddl 0 v = v(vddl_ramp) - {0.85*vddl}*v(dip_vddl)
ren_v     vddl_ramp en_vddl 50

* ---- sequencers: RTL in d_cosim, one copy a case ------------------------------------------------
aseq_in  [clk en_rest cond_rest pol_rest ok_rest rs_rest en_en cond_en pol_en ok_en rs_en
+         en_vddl cond_vddl pol_vddl ok_vddl rs_vddl]
+        [d_clk d_en_rest d_cond_rest d_pol_rest d_ok_rest d_rs_rest d_en_en d_cond_en d_pol_en d_ok_en d_rs_en
+         d_en_vddl d_cond_vddl d_pol_vddl d_ok_vddl d_rs_vddl]
+        seq_adc
.model seq_adc adc_bridge in_low={vddl/2} in_high={vddl/2} rise_delay=1p fall_delay=1p
adrange  [range0] [d_range] seq_adc
vrange0  range0 0 0

aseq     [d_clk d_en_rest d_range d_cond_rest d_pol_rest d_ok_rest d_rs_rest
+         d_clk d_en_en   d_range d_cond_en   d_pol_en   d_ok_en   d_rs_en
+         d_clk d_en_vddl d_range d_cond_vddl d_pol_vddl d_ok_vddl d_rs_vddl]
+        [d_pp_rest d_p0_rest d_pn_rest d_sr_rest d_fl_rest d_pp_en d_p0_en d_pn_en d_sr_en d_fl_en
+         d_pp_vddl d_p0_vddl d_pn_vddl d_sr_vddl d_fl_vddl]
+        seq_rtl3
.model seq_rtl3 d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sshc_seq_cosim3.vvp"] delay=1p

aseq_out [d_pp_rest d_p0_rest d_pn_rest d_sr_rest d_fl_rest d_pp_en d_p0_en d_pn_en d_sr_en d_fl_en
+         d_pp_vddl d_p0_vddl d_pn_vddl d_sr_vddl d_fl_vddl]
+        [pp_rest p0_rest pn_rest sr_rest fl_rest pp_en p0_en pn_en sr_en fl_en
+         pp_vddl p0_vddl pn_vddl sr_vddl fl_vddl]
+        seq_dac
.model seq_dac dac_bridge out_low=0 out_high={vddl} t_rise=100p t_fall=100p

* ---- bench logic: disturbances fired by phase edges -------------------------------------------
* Each event is a flop clocked by its phase edge once armed, and its pulse ends after a
* fixed delay. The second event of a case is armed 40 us after the first.
varm20   arm20_a 0 pwl(0 0 20u 0 20.01u 1)
varm350  arm350_a 0 pwl(0 0 350u 0 350.01u 1)
aarm     [arm20_a arm350_a] [d_arm20 d_arm350] arm_adc
.model arm_adc adc_bridge in_low=0.5 in_high=0.5

* rest: I_P cut 15 us after the first COND rise from 350 us
acut_f   d_arm350 d_cond_rest NULL NULL d_cutq NULL ev_ff
acut_d   d_cutq d_cut ev_15u

* en: EN low for 3 us from phi_0, then a VDDL dip from phi_p
aen_f    d_arm20 d_p0_en NULL NULL d_enq NULL ev_ff
aen_d    d_enq d_enqd ev_3u
aen_p    [d_enq ~d_enqd] d_enp ev_and
aen_a    d_enq d_arm_dp ev_40u
adp_f    d_arm_dp d_pp_en NULL NULL d_dpq NULL ev_ff
adp_d    d_dpq d_dpqd ev_3u
adp_p    [d_dpq ~d_dpqd] d_dip_en ev_and

* vddl: VDDL dips from phi_0, then from phi_n
ad0_f    d_arm20 d_p0_vddl NULL NULL d_d0q NULL ev_ff
ad0_d    d_d0q d_d0qd ev_3u
ad0_p    [d_d0q ~d_d0qd] d_d0p ev_and
ad0_a    d_d0q d_arm_dn ev_40u
adn_f    d_arm_dn d_pn_vddl NULL NULL d_dnq NULL ev_ff
adn_d    d_dnq d_dnqd ev_3u
adn_p    [d_dnq ~d_dnqd] d_dnp ev_and
adv_o    [d_d0p d_dnp] d_dip_vddl ev_or

.model ev_ff  d_dff ic=0 clk_delay=1n set_delay=1n reset_delay=1n rise_delay=1n fall_delay=1n
.model ev_3u  d_buffer rise_delay=3u fall_delay=1n
.model ev_15u d_buffer rise_delay=15u fall_delay=1n
.model ev_40u d_buffer rise_delay=40u fall_delay=1n
.model ev_and d_and rise_delay=1n fall_delay=1n
.model ev_or  d_or rise_delay=1n fall_delay=1n

* 1 V levels, scaled in the sources above: VDDL dips to 15 % in 100 ns
aev_out  [d_cut d_enp d_dip_en d_dip_vddl] [cut_rest enpulse_en dip_en dip_vddl] ev_dac
.model ev_dac dac_bridge out_low=0 out_high=1 t_rise=100n t_fall=100n

.option reltol=1e-4 klu
.control
set num_threads=1
save v(cut_rest) v(enpulse_en) v(dip_en) v(dip_vddl) v(rs_rest)
+ v(cond_rest) v(cond_en) v(cond_vddl) v(fl_rest) v(fl_en) v(fl_vddl) v(vddl_rest)
+ i(v.xrest.vvs) i(v.xrest.xafe.vprobe_ibok) i(v.xen.xafe.vprobe_ibok) i(v.xvddl.xafe.vprobe_ibok)
+ v(xrest.vp) v(xrest.vn) v(xrest.vs) v(xrest.xafe.cta)
+ v(xen.vp) v(xen.vn) v(xen.vs) v(xen.xafe.cta)
+ v(xvddl.vp) v(xvddl.vn) v(xvddl.vs) v(xvddl.xafe.cta)
+ v(xrest.xafe.xcore.g1) v(xrest.xafe.xcore.g2) v(xrest.xafe.xcore.g3) v(xrest.xafe.xcore.g4) v(xrest.xafe.xcore.g5)
+ v(xen.xafe.xcore.g1) v(xen.xafe.xcore.g2) v(xen.xafe.xcore.g3) v(xen.xafe.xcore.g4) v(xen.xafe.xcore.g5)
+ v(xvddl.xafe.xcore.g1) v(xvddl.xafe.xcore.g2) v(xvddl.xafe.xcore.g3) v(xvddl.xafe.xcore.g4) v(xvddl.xafe.xcore.g5)
tran 5n 640u 1u 25n

let n = length(time)
let late = time[1,n-1]
meas tran vddl_mid find v(vddl_rest) at=5u
let vth = vddl_mid/2

* ---- events: time of each, 1 s when it never fired -------------------------------------------------
let t_cut = vecmin(time + (v(cut_rest) lt 0.5))
let t_en = vecmin(time + (v(enpulse_en) lt 0.5))
let t_dip_en = vecmin(time + (v(dip_en) lt 0.5))
let t_dip_vddl_n = vecmax(time * (v(dip_vddl) gt 0.5))
let t_last_en = t_dip_en + 3u
let t_last_vddl = t_dip_vddl_n
let events = (t_cut lt 1) + (t_en lt 1) + (t_dip_en lt 1)
let dip_high = v(dip_vddl) gt 0.5
let events = events + floor(mean(dip_high[1,n-1] gt dip_high[0,n-2]) * (n - 1) + 0.5)
echo events = $&events

* ---- flips: before the cut, and after each case's last event ---------------------------------------
let fr = v(fl_rest) gt vth
let fr_up = fr[1,n-1] gt fr[0,n-2]
let flips_rest = floor(mean(fr_up * (late lt t_cut)) * (n - 1) + 0.5)
echo flips_rest = $&flips_rest
let t_first_flip = vecmin(late + (fr_up eq 0))
let t_wake_us = (t_first_flip - 2u) * 1e6
echo t_wake_us = $&t_wake_us
let cr = v(cond_rest) gt vth
let cr_up = cr[1,n-1] gt cr[0,n-2]
let cond_after_wake = floor(mean(cr_up * (late gt t_first_flip) * (late lt t_cut)) * (n - 1) + 0.5)
echo cond_after_wake = $&cond_after_wake

let fe = v(fl_en) gt vth
let fe_up = fe[1,n-1] gt fe[0,n-2]
let flips_after_en = floor(mean(fe_up * (late gt t_last_en)) * (n - 1) + 0.5)
let fv = v(fl_vddl) gt vth
let fv_up = fv[1,n-1] gt fv[0,n-2]
let flips_after_vddl = floor(mean(fv_up * (late gt t_last_vddl)) * (n - 1) + 0.5)
let flips_after_cut = floor(mean(fr_up * (late gt t_cut)) * (n - 1) + 0.5)
echo flips_after_en = $&flips_after_en
echo flips_after_vddl = $&flips_after_vddl
echo flips_after_cut = $&flips_after_cut
let hang = (flips_rest lt 2) + (cond_after_wake lt 1) + (flips_after_en lt 1) + (flips_after_vddl lt 1)
let hang = hang + (flips_after_cut lt 1) + (events lt 5)
let hang = hang gt 0
echo hang = $&hang

* ---- two phases at once, from the switch gates ------------------------------------------------------
* A switch is on while its gate is over its lower channel terminal by 10 % of V_S.
* S1 VP-CTA, S2 VN-GND, S3 VP-VN, S4 VP-GND, S5 VN-CTA.
let overlap = 0
foreach c xrest xen xvddl
  let vp = v({$c}.vp)
  let vn = v({$c}.vn)
  let cta = v({$c}.xafe.cta)
  let von = 0.1 * v({$c}.vs)
  let low1 = vp * (vp lt cta) + cta * (vp ge cta)
  let low2 = vn * (vn lt 0) 
  let low3 = vp * (vp lt vn) + vn * (vp ge vn)
  let low4 = vp * (vp lt 0)
  let low5 = vn * (vn lt cta) + cta * (vn ge cta)
  let on1 = (v({$c}.xafe.xcore.g1) - low1) gt von
  let on2 = (v({$c}.xafe.xcore.g2) - low2) gt von
  let on3 = (v({$c}.xafe.xcore.g3) - low3) gt von
  let on4 = (v({$c}.xafe.xcore.g4) - low4) gt von
  let on5 = (v({$c}.xafe.xcore.g5) - low5) gt von
  let on_p = (on1 + on2) gt 0
  let on_n = (on4 + on5) gt 0
  let both = vecmax((on_p + on3 + on_n) gt 1)
  let overlap = overlap + (both gt 0)
end
let two_phases = overlap gt 0
echo two_phases = $&two_phases

* ---- V_S current after the cut: from 20 us after the last flip to the next wake ----------------------
* The window must hold COND low and the bias alive, or the figure is withheld.
let fr_dn = fr[1,n-1] lt fr[0,n-2]
let t_cut_flip = vecmin(late + ((fr_dn * (late gt t_cut)) eq 0))
let t0 = t_cut_flip + 20u
let rr = v(rs_rest) gt vth
let rr_up = rr[1,n-1] gt rr[0,n-2]
let t1 = vecmin(late + ((rr_up * (late gt t0)) eq 0)) - 2u
let t_end = time[n-1]
if t1 gt t_end
  let t1 = t_end
end
if t0 lt t1 - 20u
  meas tran ivs_cut avg i(v.xrest.vvs) from=$&t0 to=$&t1
  meas tran cond_cut max v(cond_rest) from=$&t0 to=$&t1
  meas tran ib_cut min i(v.xrest.xafe.vprobe_ibok) from=$&t0 to=$&t1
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
