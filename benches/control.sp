Control current: whole circuit, MEMS, supply draw with the piezo running
* ============================================================================
* control.sp   mean V_S, VDDL and ZC draw over two MEMS periods
* ============================================================================
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/sshc_top.spice
.param vdd = 3.0
.param vddl = 1.8

* ---- piezo: I_P at its peak at t = 0, first crossing at 25 us --------------------------------
ip   vn vp dc 0 sin(0 18.8u 10k 0 0 90)
cp   vp vn 100p
rp   vp vn 10meg

* ---- storage rail through an ammeter, logic rail, external C_T --------------------------------
cs    vs 0 1u
vmvs  vs vs_ip 0
vvddl vddl_s 0 pwl(0 0 3u {vddl})
rvddl vddl_s vddl 10
cvddl vddl 0 100p
cx    ctx 0 470n

* ---- clock, enable, range -------------------------------------------------------------------
vclk  clk_s 0 pulse(0 {vddl} 100n 2n 2n 248n 500n)
rclk  clk_s clk 50
ven   en_s 0 pwl(0 0 4u 0 4.002u {vddl})
ren   en_s en 50
vrange range 0 0

* ---- device under test ----------------------------------------------------------------------
xafe vp vn vs_ip 0 vddl ctx phi_p_l phi_0_l phi_n_l sr_l flip_l cond_l pol_l vddl_ok restart en range sshc_afe
.include seq_rtl.inc

* conducting start: V_PT = V_S, C_T empty, bias on
* VDDL ramps up from 0 V and VDDL-good has no nodeset, so the detector must rise by itself.
.ic v(vs)={vdd} v(vp)={vdd+0.05} v(vn)=0 v(ctx)=0 v(xafe.cta)=0

.option klu
.control
set num_threads=1
save v(vs) v(cond_l) v(flip_l) v(vddl) i(vmvs) i(vvddl) i(v.xafe.vprobe_pass) i(v.xafe.vprobe_zcvr)
+ i(v.xafe.vprobe_ibok)
tran 5n 300u 1u 25n

* ---- window: two whole MEMS periods after the first flips -------------------------------------
let twin0 = 100e-6
let twin1 = 300e-6

* ---- self-checks ------------------------------------------------------------------------------
meas tran cond_pre max v(cond_l) from=5u to=25u
meas tran vddl_pre find v(vddl) at=20u
let cond_rose = cond_pre gt vddl_pre/2
echo cond_rose = $&cond_rose

let n = length(time)
let in_window = (time gt twin0) * (time lt twin1)
let flip_high = v(flip_l) gt vddl_pre/2
let flips = floor(mean((flip_high[1,n-1] gt flip_high[0,n-2]) * in_window[1,n-1]) * (n - 1) + 0.5)
echo flips = $&flips

meas tran ib_min min i(v.xafe.vprobe_ibok) from=$&twin0 to=$&twin1
let ibias_min_na = ib_min * 1e9
echo ibias_min_na = $&ibias_min_na

* ---- window means -----------------------------------------------------------------------------
* The V_S pin also carries the harvest; SPASS's own output current is added back, so
* the figure is what the IP draws from V_S (drivers, shifters, bias, comparators).
let ivs_draw = i(vmvs) + i(v.xafe.vprobe_pass)
meas tran ivs_avg avg ivs_draw from=$&twin0 to=$&twin1
meas tran ivddl_avg avg i(vvddl) from=$&twin0 to=$&twin1
meas tran izc_avg avg i(v.xafe.vprobe_zcvr) from=$&twin0 to=$&twin1
meas tran harvest_avg avg i(vmvs) from=$&twin0 to=$&twin1
let vs_draw_ua = ivs_avg * 1e6
let vddl_ua = -ivddl_avg * 1e6
let zc_vr_ua = izc_avg * 1e6
let vs_pin_net_ua = harvest_avg * 1e6
let control_sum_ua = vs_draw_ua + vddl_ua + zc_vr_ua
echo vs_draw_ua = $&vs_draw_ua
echo vddl_ua = $&vddl_ua
echo zc_vr_ua = $&zc_vr_ua
echo vs_pin_net_ua = $&vs_pin_net_ua

* The total is withheld, so that the row fails, when the record is not the one intended:
* four flips in the window (crossings at 125, 175, 225 and 275 us) and the bias alive.
if cond_rose and flips eq 4 and ibias_min_na gt 5
  echo control_ua = $&control_sum_ua
else
  echo control: self-check failed, control_ua withheld
end
.endc
.end
