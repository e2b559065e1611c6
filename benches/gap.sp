Phase gap: whole circuit, one flip per polarity per range
* ============================================================================
* gap.sp   non-overlap gap at the switch gates, both ranges
* ============================================================================
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/sshc_top.spice
.param vdd  = 3.0
.param vddl = 1.8

* The cases run side by side in one transient, each a whole circuit with its own piezo
* and rails, because Icarus runs once in an ngspice process: a d_cosim instance neither
* survives a reset nor shares the process with another. One RTL instance holds a
* sequencer for each case. The MEMS case flips at every crossing of the record, both
* polarities, and each bulk case flips once.

* ---- one case: piezo, rails, C_T, the analog front end and the sequencer's buffers -------------
* Conduction starts tlead before the crossing, with I_P heading for zero. In bulk the
* lead-in starts at about 5.7 uA, clear of COND's 3.5 uA rise at every corner, and long enough
* for the 32-clock blanking to end with COND still high. C_T starts at its lossless resting level (V_S/3 MEMS,
* about V_S/2 bulk).
.subckt gapcase clk en range cond_l pol_l vddl_ok restart
+               phi_p_r phi_0_r phi_n_r sr_r flip_r  bulk=0 pol=1 tlead=25u
.param fp    = {bulk ? 200 : 10k}
.param ipk   = {bulk ? 17.7u : 18.8u}
.param cpz   = {bulk ? 4.7n : 100p}
.param phase = {180 - 360*fp*tlead + 180*(1 - pol)}

ip    vn vp dc 0 sin(0 {ipk} {fp} 0 0 {phase})
cp    vp vn {cpz}
rp    vp vn 10meg

cs    vs 0 1u
vvddl vddl_s 0 pwl(0 0 3u {vddl})
rvddl vddl_s vddl 10
cvddl vddl 0 100p
cx    ctx 0 470n
vrange range_s 0 {bulk*vddl}
rrange range_s range 50

xafe vp vn vs 0 vddl ctx phi_p_l phi_0_l phi_n_l sr_l flip_l cond_l pol_l vddl_ok restart en range sshc_afe

xbuf_p phi_p_r 0 0 vddl vddl phi_p_l sky130_fd_sc_hd__buf_2
xbuf_0 phi_0_r 0 0 vddl vddl phi_0_l sky130_fd_sc_hd__buf_2
xbuf_n phi_n_r 0 0 vddl vddl phi_n_l sky130_fd_sc_hd__buf_2
xbuf_s sr_r    0 0 vddl vddl sr_l    sky130_fd_sc_hd__buf_2
xbuf_f flip_r  0 0 vddl vddl flip_l  sky130_fd_sc_hd__buf_2
.ends gapcase

* ---- cases ----------------------------------------------------------------------------------
xmems clk en range_mems cond_mems pol_mems ok_mems rs_mems pp_mems p0_mems pn_mems sr_mems fl_mems gapcase bulk=0 pol=1 tlead=25u
xbp   clk en range_bp cond_bp pol_bp ok_bp rs_bp pp_bp p0_bp pn_bp sr_bp fl_bp gapcase bulk=1 pol=1 tlead=260u
xbn   clk en range_bn cond_bn pol_bn ok_bn rs_bn pp_bn p0_bn pn_bn sr_bn fl_bn gapcase bulk=1 pol=0 tlead=260u

.ic v(xmems.vs)={vdd} v(xmems.vp)={vdd+0.05} v(xmems.vn)=0 v(xmems.xafe.cta)={vdd/3} v(xmems.ctx)=0
.ic v(xbp.vs)={vdd} v(xbp.vp)={vdd+0.05} v(xbp.vn)=0 v(xbp.xafe.cta)={vdd/2} v(xbp.ctx)={vdd/2}
.ic v(xbn.vs)={vdd} v(xbn.vn)={vdd+0.05} v(xbn.vp)=0 v(xbn.xafe.cta)={vdd/2} v(xbn.ctx)={vdd/2}

* ---- shared clock and enable ----------------------------------------------------------------
vvddl_b vddl_b 0 pwl(0 0 3u {vddl})
vclk    clk_s 0 pulse(0 {vddl} 100n 2n 2n 248n 500n)
rclk    clk_s clk 50
ven     en_s 0 pwl(0 0 4u 0 4.002u {vddl})
ren     en_s en 50

* ---- sequencers: RTL in d_cosim, one copy a case --------------------------------------------
aseq_in  [clk en
+         range_mems cond_mems pol_mems ok_mems rs_mems range_bp cond_bp pol_bp ok_bp rs_bp
+         range_bn cond_bn pol_bn ok_bn rs_bn]
+        [d_clk d_en
+         d_range_mems d_cond_mems d_pol_mems d_ok_mems d_rs_mems d_range_bp d_cond_bp d_pol_bp d_ok_bp d_rs_bp
+         d_range_bn d_cond_bn d_pol_bn d_ok_bn d_rs_bn]
+        seq_adc
.model seq_adc adc_bridge in_low={vddl/2} in_high={vddl/2} rise_delay=1p fall_delay=1p

aseq     [d_clk d_en d_range_mems d_cond_mems d_pol_mems d_ok_mems d_rs_mems
+         d_clk d_en d_range_bp d_cond_bp d_pol_bp d_ok_bp d_rs_bp
+         d_clk d_en d_range_bn d_cond_bn d_pol_bn d_ok_bn d_rs_bn]
+        [d_pp_mems d_p0_mems d_pn_mems d_sr_mems d_fl_mems d_pp_bp d_p0_bp d_pn_bp d_sr_bp d_fl_bp
+         d_pp_bn d_p0_bn d_pn_bn d_sr_bn d_fl_bn]
+        seq_rtl3
.model seq_rtl3 d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sshc_seq_cosim3.vvp"] delay=1p

aseq_out [d_pp_mems d_p0_mems d_pn_mems d_sr_mems d_fl_mems d_pp_bp d_p0_bp d_pn_bp d_sr_bp d_fl_bp
+         d_pp_bn d_p0_bn d_pn_bn d_sr_bn d_fl_bn]
+        [pp_mems p0_mems pn_mems sr_mems fl_mems pp_bp p0_bp pn_bp sr_bp fl_bp pp_bn p0_bn pn_bn sr_bn fl_bn]
+        seq_dac
.model seq_dac dac_bridge out_low=0 out_high={vddl} t_rise=100p t_fall=100p

.option klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(cond_mems) v(cond_bp) v(cond_bn) v(vddl_b) v(xmems.flip_l) v(xbp.flip_l) v(xbn.flip_l)
+ v(xmems.vp) v(xmems.vn) v(xmems.vs) v(xmems.xafe.cta) v(xmems.xafe.xcore.g1) v(xmems.xafe.xcore.g2)
+ v(xmems.xafe.xcore.g3) v(xmems.xafe.xcore.g4) v(xmems.xafe.xcore.g5)
+ v(xbp.vp) v(xbp.vn) v(xbp.vs) v(xbp.xafe.cta) v(xbp.xafe.xcore.g1) v(xbp.xafe.xcore.g2)
+ v(xbp.xafe.xcore.g3) v(xbp.xafe.xcore.g4) v(xbp.xafe.xcore.g5)
+ v(xbn.vp) v(xbn.vn) v(xbn.vs) v(xbn.xafe.cta) v(xbn.xafe.xcore.g1) v(xbn.xafe.xcore.g2)
+ v(xbn.xafe.xcore.g3) v(xbn.xafe.xcore.g4) v(xbn.xafe.xcore.g5)

* MEMS crossings fall every 50 us from 25 us, and each bulk flip ends by about 30 us after
* its crossing at 260 us. The record stops 10 us or more after the last bulk flip and
* before the MEMS crossing at 325 us.
tran 5n 300u 1u 25n

* ---- one table a case -----------------------------------------------------------------------
* COND must have been high before the first crossing and FLIP must rise as often as there
* are crossings, or the table is withheld and the measurement fails on it.
set cases  = ( mems bp   bn   )
set checks = ( 25u  260u 260u )
set counts = ( 6    1    1    )
foreach k 1 2 3
  set c = $cases[$k]
  meas tran cond_pre max v(cond_{$c}) from=5u to=$checks[$k]
  meas tran vddl_pre find v(vddl_b) at=20u
  let cond_rose = cond_pre gt vddl_pre/2
  echo cond_rose_{$c} = $&cond_rose
  let n = length(time)
  let flip_high = v(x{$c}.flip_l) gt vddl_pre/2
  let flips = floor(mean(flip_high[1,n-1] gt flip_high[0,n-2]) * (n - 1) + 0.5)
  echo flips_{$c} = $&flips

  let vp  = v(x{$c}.vp)
  let vn  = v(x{$c}.vn)
  let vs  = v(x{$c}.vs)
  let cta = v(x{$c}.xafe.cta)
  let g1  = v(x{$c}.xafe.xcore.g1)
  let g2  = v(x{$c}.xafe.xcore.g2)
  let g3  = v(x{$c}.xafe.xcore.g3)
  let g4  = v(x{$c}.xafe.xcore.g4)
  let g5  = v(x{$c}.xafe.xcore.g5)
  if cond_rose and flips eq $counts[$k]
    wrdata gap_{$c}.txt vp vn cta g1 g2 g3 g4 g5 vs
  else
    echo gap: case {$c} did not conduct before its crossing or flipped a wrong number of times, table withheld
  end
end
.endc
.end
