Restart timer: period per range, COND reset, gating and current
* ============================================================================
* rtimer.sp   restart timer with its bias and shifters
* ============================================================================
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/sshc_bias.spice
.include ../build/xschem/sshc_rtimer.spice
.include ../build/xschem/sshc_lsup.spice
.include ../build/xschem/sshc_lsdn.spice
.param vdd  = 3.0
.param vddl = 1.8

* Gear integration: the nA branches ring between time points with trapezoidal steps.
.option method=gear

* ---- one case: bias, timer, up-shifted EN and RANGE, down-shifted wake -------------------
* The bias's other outputs are loaded as in bias_startup. The timer's own supply current
* goes through vit, and IBRT through vib.
.subckt rtcase vs vddl okh en range condh restart
xbias vs 0 ibzc ibpol ibok ibvb ibrt sshc_bias
xmzc  ibzc  ibzc  0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 nf=1
xmpol ibpol ibpol 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 nf=1
xmok  ibok  ibok  0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 nf=1
xmvb  ibvb  ibvb  0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 nf=1
vib   ibrt ibrt_t 0
vit   vs vs_t 0
xup_e en    enh    vddl vs okh 0 sshc_lsup
xup_r range rangeh vddl vs okh 0 sshc_lsup
xrt   ibrt_t condh enh rangeh wake vs_t 0 sshc_rtimer
xdn   wake  restart vddl 0 sshc_lsdn
crs   restart 0 5f
.ends rtcase

* ---- rails --------------------------------------------------------------------------------
vvs   vs_s 0 {vdd}
rvs   vs_s vs 1
cs    vs 0 1u
vvddl vddl_s 0 {vddl}
rvddl vddl_s vddl 10
cvddl vddl 0 100p
vokh  okh_s 0 {vdd}
rokh  okh_s okh 1k
vokl  okl_s 0 0
rokl  okl_s okl 1k

* ---- stimulus ------------------------------------------------------------------------------------
* The MEMS cases are disabled at 3 ms, because their wakes every 0.2 ms would set the time step
* for the whole bulk record. COND pulses every 100 us until 1.46 ms.
ven_m  en_m_s 0 pwl(0 0 10u 0 10.002u {vddl} 3m {vddl} 3.002m 0)
ren_m  en_m_s en_m 50
ven_b  en_b_s 0 pwl(0 0 10u 0 10.002u {vddl})
ren_b  en_b_s en_b 50
vrm    range_m 0 0
vrb    range_b_s 0 {vddl}
rrb    range_b_s range_b 50
vc0    cond_0 0 0
vcp    cond_p_s 0 pulse(0 {vdd} 50u 1u 1u 10u 100u 15)
rcp    cond_p_s cond_p 10k

* mems: free-running MEMS period; bulk: bulk period; reset: COND pulses, then free-running;
* off: EN held low; nook: VDDL-good low
xmems  vs vddl okh en_m range_m cond_0 rs_mems  rtcase
xbulk  vs vddl okh en_b range_b cond_0 rs_bulk  rtcase
xreset vs vddl okh en_m range_m cond_p rs_reset rtcase
xoff   vs vddl okh 0    range_b cond_0 rs_off   rtcase
xnook  vs vddl okl en_b range_m cond_0 rs_nook  rtcase

.option reltol=1e-4
.control
set num_threads=1
save v(vddl) v(rs_mems) v(rs_bulk) v(rs_reset) v(rs_off) v(rs_nook) v(cond_p)
+ v(xmems.xrt.ramp) v(xbulk.xrt.ramp) v(xmems.wake)
+ i(v.xmems.vit) i(v.xmems.vib) i(v.xbulk.vit) i(v.xoff.vit)
tran 100n 40m 0 2u

meas tran vddl_mid find v(vddl) at=5u
let vth = vddl_mid/2
let n = length(time)

* ---- wake counts ----------------------------------------------------------------------------
foreach c mems bulk reset off nook
  let hi = v(rs_$c) gt vth
  let w_$c = floor(mean(hi[1,n-1] gt hi[0,n-2]) * (n - 1) + 0.5)
end
echo wakes_mems = $&w_mems
echo wakes_bulk = $&w_bulk
let wakes_off = w_off + w_nook
echo wakes_off = $&wakes_off

* ---- periods: first wake from EN's rise, then wake to wake; first wake after the last COND pulse ----
meas tran tm1 when v(rs_mems)=$&vth rise=1
meas tran tm2 when v(rs_mems)=$&vth rise=2
meas tran tb1 when v(rs_bulk)=$&vth rise=1
meas tran tr1 when v(rs_reset)=$&vth rise=1
if tm1 > 0 and tm2 > tm1 and tb1 > 0 and tr1 > 0
  let t_wake_us = (tm1 - 10u) * 1e6
  let t_period_us = (tm2 - tm1) * 1e6
  let t_wake_bulk_ms = (tb1 - 10u) * 1e3
  let t_after_cond_us = (tr1 - 1.461m) * 1e6
  echo t_wake_us = $&t_wake_us
  echo t_period_us = $&t_period_us
  echo t_wake_bulk_ms = $&t_wake_bulk_ms
  echo t_after_cond_us = $&t_after_cond_us
else
  echo rtimer: a wake is missing, periods withheld
end

* ---- current: the timer's own supply over a whole MEMS period, IBRT, and held off ----------------
meas tran it_mems avg i(v.xmems.vit) from=$&tm1 to=$&tm2
meas tran ib_mems avg i(v.xmems.vib) from=$&tm1 to=$&tm2
meas tran it_bulk avg i(v.xbulk.vit) from=5m to=$&tb1
meas tran it_off avg i(v.xoff.vit) from=1m to=2m
let iq_own_na = it_mems * 1e9
let ibrt_na = ib_mems * 1e9
let iq_na = iq_own_na + ibrt_na
let iq_bulk_na = it_bulk * 1e9 + ibrt_na
let iq_off_na = it_off * 1e9
echo iq_own_na = $&iq_own_na
echo ibrt_na = $&ibrt_na
echo iq_na = $&iq_na
echo iq_bulk_na = $&iq_bulk_na
echo iq_off_na = $&iq_off_na
.endc
.end
