Quiescent current: whole circuit, two MEMS flips, then I_P = 0
* ============================================================================
* quiescent.sp   supply current between flips, both rails
* ============================================================================
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/sshc_top.spice
.param vdd  = 3.0
.param vddl = 1.8

* The analog front end flips under the RTL sequencer, which draws nothing, so a kit-cell
* sequencer on its own VDDL source is taken through one flip by a bench COND and its
* idle current is added to the VDDL figure. Its clock starts late, because the kit cells
* simulate slowly and only their state after a flip matters. The kit-cell sequencer in
* the whole circuit took 25 minutes at tt for a record of about the same length.

* ---- piezo: conducting from t = 0, I_P stops at the second crossing ----------------------------
.param fp    = 10k
.param ipk   = 18.8u
.param tlead = 25u
.param tcut  = {tlead + 0.5/fp}
bip  vn vp i = {ipk} * sin(2*pi*{fp}*({tlead} - time)) * (time < {tcut})
cp   vp vn 100p
rp   vp vn 10meg

* ---- storage rail from a source, so that its current is seen ---------------------------------
vvs   vs_s 0 {vdd}
rvs   vs_s vs 1
cs    vs 0 1u

* ---- logic rail, external C_T ----------------------------------------------------------------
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

* ---- device under test ---------------------------------------------------------------------
xafe vp vn vs 0 vddl ctx phi_p_l phi_0_l phi_n_l sr_l flip_l cond_l pol_l vddl_ok restart en range sshc_afe
.include seq_rtl.inc

* conducting start: V_PT = V_S, C_T empty, bias on
.ic v(vs)={vdd} v(vp)={vdd+0.05} v(vn)=0 v(ctx)=0 v(xafe.cta)=0

* ---- kit-cell sequencer: one flip from 60 us, then gated idle ----------------------------------
vvddl_k  vddl_ks 0 {vddl}
rvddl_k  vddl_ks vddl_k 10
cvddl_k  vddl_k 0 100p
vclk_k   clk_ks 0 pulse(0 {vddl} 60.1u 2n 2n 248n 500n)
rclk_k   clk_ks clk_k 50
ven_k    en_ks 0 pwl(0 0 60.5u 0 60.502u {vddl})
ren_k    en_ks en_k 50
vcond_k  cond_ks 0 pwl(0 0 61u 0 61.002u {vddl} 73u {vddl} 73.002u 0)
rcond_k  cond_ks cond_k 50
vpol_k   pol_k 0 {vddl}
vok_k    ok_k 0 {vddl}
vrange_k range_k 0 0
vrs_k    rs_k 0 0
xseq clk_k en_k range_k cond_k pol_k ok_k rs_k pp_k p0_k pn_k sr_k fl_k vddl_k 0 sshc_seq

* loads of the up-shifter inputs
cpp_k pp_k 0 5f
cp0_k p0_k 0 5f
cpn_k pn_k 0 5f
csr_k sr_k 0 5f
cfl_k fl_k 0 5f

* Kit-cell flops settle wrong at looser tolerances (d_cosim forces trtol to 1).
.option reltol=1e-4 trtol=1 klu
.control
set num_threads=1
save v(cond_l) v(flip_l) v(vddl) v(fl_k) v(xseq.n_gclk)
+ i(vvs) i(vvddl) i(vvddl_k) i(v.xafe.vprobe_ibok)
tran 5n 100u 1u 25n
let twin0 = 85e-6
let twin1 = 100e-6

* ---- self-checks ------------------------------------------------------------------------------
meas tran cond_pre find v(cond_l) at=15u
meas tran vddl_pre find v(vddl) at=15u
let cond_rose = cond_pre gt vddl_pre/2
echo cond_rose = $&cond_rose

let n = length(time)
let flip_high = v(flip_l) gt vddl_pre/2
let flips = floor(mean(flip_high[1,n-1] gt flip_high[0,n-2]) * (n - 1) + 0.5)
echo flips = $&flips
let seq_high = v(fl_k) gt vddl_pre/2
let seq_flips = floor(mean(seq_high[1,n-1] gt seq_high[0,n-2]) * (n - 1) + 0.5)
echo seq_flips = $&seq_flips

* gated clock edges of the kit-cell sequencer inside the window: none once the gate closes
let in_window = (time gt twin0) * (time lt twin1)
let clock_high = v(xseq.n_gclk) gt vddl_pre/2
let gclk_edges = floor(mean((clock_high[1,n-1] gt clock_high[0,n-2]) * in_window[1,n-1]) * (n - 1) + 0.5)
echo gclk_edges = $&gclk_edges

meas tran ibias_min min i(v.xafe.vprobe_ibok) from=$&twin0 to=$&twin1
let ibias_na = ibias_min * 1e9
echo ibias_na = $&ibias_na

* ---- window means -------------------------------------------------------------------------------
meas tran ivs_avg avg i(vvs) from=$&twin0 to=$&twin1
meas tran ivddl_avg avg i(vvddl) from=$&twin0 to=$&twin1
meas tran iseq_avg avg i(vvddl_k) from=$&twin0 to=$&twin1
let iq_vs_ua = -ivs_avg * 1e6
let iq_afe_vddl_ua = -ivddl_avg * 1e6
let iq_seq_ua = -iseq_avg * 1e6
let iq_vddl_ua = iq_afe_vddl_ua + iq_seq_ua
let iq_sum_ua = iq_vs_ua + iq_vddl_ua
echo iq_vs_ua = $&iq_vs_ua
echo iq_afe_vddl_ua = $&iq_afe_vddl_ua
echo iq_seq_ua = $&iq_seq_ua
echo iq_vddl_ua = $&iq_vddl_ua

* The total is withheld, so that the row fails, when the record is not the one intended.
if cond_rose and flips eq 2 and seq_flips eq 1 and ibias_na gt 5
  echo iq_ua = $&iq_sum_ua
else
  echo quiescent: self-check failed, iq_ua withheld
end
.endc
.end
