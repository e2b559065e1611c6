VDDL-good detector: thresholds and cold start
* ============================================================================
* vddlok.sp   VDDL-good thresholds, current and cold start
* ============================================================================
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../build/xschem/sshc_vddlok.spice
.include ../build/xschem/sshc_lsup.spice
.include ../build/xschem/sshc_lsdn.spice
.param vdd = 3.0
.param vddl = 1.8
.option reltol=1e-4 trtol=1

* ---- supplies ------------------------------------------------------
vs     vs     0  {vdd}
vsb    vsb    0  {vdd}
vl     vlsrc  0  pwl(0 0  0.2m 0  2.2m {vddl+0.1}  2.7m {vddl+0.1}  4.7m 0)
rl     vlsrc  vddl  100
cl     vddl   0  10p
vlnom  vlnom  0  {vddl}

* ---- bias block stand-in: 10 nA from a PMOS mirror on V_S ----------
ibs    pbias  0   10n
xbd    pbias  pbias vsb vsb sky130_fd_pr__pfet_g5v0d10v5 W=1 L=4
xbo    ibo    pbias vsb vsb sky130_fd_pr__pfet_g5v0d10v5 W=1 L=4
vib    ibo    ib  0

* ---- detector under test, OKH into five up-shifters and the VDDL_OK down-shifter
* The detector's own pins go through vmv and vml, so the loads' leakage stays out of its current.
vmv    vs     vsd  0
vml    vddl   vld  0
xdut   vld vsd okh ib 0 sshc_vddlok
xu1    0 u1 vddl vs okh 0 sshc_lsup
xu2    0 u2 vddl vs okh 0 sshc_lsup
xu3    0 u3 vddl vs okh 0 sshc_lsup
xu4    0 u4 vddl vs okh 0 sshc_lsup
xu5    0 u5 vddl vs okh 0 sshc_lsup
xd1    okh okl vddl 0 sshc_lsdn
xk1    okl 0 0 vddl vddl okk sky130_fd_sc_hd__inv_1

* ---- cold start: V_S from 0 in 1 ms, VDDL held at 0 ----------------
vs2    vs2    0  pwl(0 0  1m {vdd})
ibs2   pbias2 0   10n
xbd2   pbias2 pbias2 vs2 vs2 sky130_fd_pr__pfet_g5v0d10v5 W=1 L=4
xbo2   ib2    pbias2 vs2 vs2 sky130_fd_pr__pfet_g5v0d10v5 W=1 L=4
xcold  0 vs2 okh2 ib2 0 sshc_vddlok
xc1    0 c1 0 vs2 okh2 0 sshc_lsup
xc2    0 c2 0 vs2 okh2 0 sshc_lsup
xc3    0 c3 0 vs2 okh2 0 sshc_lsup
xc4    0 c4 0 vs2 okh2 0 sshc_lsup
xc5    0 c5 0 vs2 okh2 0 sshc_lsup
xcd    okh2 okl2 0 0 sshc_lsdn

bn     okn    0  v = v(okh)/{vdd}
.save vddl vlnom okh okn okh2 vs2 u1 c1 i(vmv) i(vml) i(vib)

.control
set num_threads=1
tran 0.5u 4.8m 0 2u

* thresholds (a failed meas leaves -1, and the figure is then not printed)
let vth_rise_v = -1
let vth_fall_v = -1
meas tran vth_rise_v find v(vddl) when v(okn)=0.5 rise=1
meas tran vth_fall_v find v(vddl) when v(okn)=0.5 fall=1

* state, current and cold start
meas tran okh_at_vddl_v find v(okh) at=2.6m
meas tran ivs_good avg i(vmv) from=2.4m to=2.7m
meas tran ivl_good avg i(vml) from=2.4m to=2.7m
meas tran ivs_low avg i(vmv) from=0.05m to=0.2m
meas tran ib_in avg i(vib) from=2.4m to=2.7m
meas tran okh_cold_max_v max v(okh2) from=0 to=4.8m
meas tran out_cold_max_v max v(c1) from=0 to=4.8m
if vth_rise_v > 0
  if vth_fall_v > 0
    let hyst_mv = 1000 * (vth_rise_v - vth_fall_v)
    echo hysteresis_mv = $&hyst_mv
  end
end
let i_good_na = 1e9 * (ivs_good + ivl_good + ib_in)
let i_low_na = 1e9 * (ivs_low + ib_in)
if vth_rise_v > 0
  echo vth_rise_v = $&vth_rise_v
  meas tran vddl_nom_v find v(vlnom) at=1m
  let margin_mv = 1000 * (vddl_nom_v - vth_rise_v)
  echo margin_mv = $&margin_mv
end
if vth_fall_v > 0
  echo vth_fall_v = $&vth_fall_v
end
echo okh_at_vddl_v = $&okh_at_vddl_v
echo i_good_na = $&i_good_na
echo i_notgood_na = $&i_low_na
echo okh_cold_max_v = $&okh_cold_max_v
echo lsup_out_cold_max_v = $&out_cold_max_v
.endc
.end
