Fast reset: switches open after VDDL falls during a phase
* ============================================================================
* fast_reset.sp   switch opening after VDDL loss in a phase
* ============================================================================
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/sshc_top.spice
.param vdd  = 3.0
.param vddl = 1.8
.param tfall = 1u

* VDDL ramps up from 0 V, phi_p and SR turn on, and VDDL then falls to 0 V in tfall while they
* are on. VDDL comes back and falls again at the rate of the vddlok bench (0.95 V/ms), which
* gives the detector's falling threshold in this same circuit.

* ---- piezo at rest, storage rail, external C_T --------------------------------------------
ip   vn vp dc 0
cp   vp vn 100p
rp   vp vn 10meg
vvs  vs_s 0 {vdd}
rvs  vs_s vs 1
cs   vs 0 1u
cx   ctx 0 470n

* ---- logic rail: up, fast fall in the phase, up again, slow fall ----------------------------
vvddl vddl_s 0 pwl(0 0  5u {vddl}  50u {vddl}  {50u+tfall} 0  70u 0  75u {vddl}
+                  100u {vddl}  {100u+(vddl-0.6)/950} 0.6)
rvddl vddl_s vddl 10
cvddl vddl 0 100p

* ---- sequencer stand-in: phi_p and SR from kit buffers on VDDL -------------------------------
bph   ph_r 0 v = v(vddl) * (time > 30u)
vzero zero 0 0
ven   en 0 0
vrange range 0 0
xbuf_p ph_r 0 0 vddl vddl phi_p_l sky130_fd_sc_hd__buf_2
xbuf_0 zero 0 0 vddl vddl phi_0_l sky130_fd_sc_hd__buf_2
xbuf_n zero 0 0 vddl vddl phi_n_l sky130_fd_sc_hd__buf_2
xbuf_s ph_r 0 0 vddl vddl sr_l    sky130_fd_sc_hd__buf_2
xbuf_f zero 0 0 vddl vddl flip_l  sky130_fd_sc_hd__buf_2

* ---- device under test ----------------------------------------------------------------------
xafe vp vn vs 0 vddl ctx phi_p_l phi_0_l phi_n_l sr_l flip_l cond_l pol_l vddl_ok restart en range sshc_afe
.ic v(vs)={vdd} v(vp)=0 v(vn)=0 v(ctx)=0 v(xafe.cta)=0

.option klu
.control
set num_threads=1
save v(vddl) v(vs) v(xafe.okh)
+ v(xafe.xcore.g1) v(xafe.xcore.g2) v(xafe.xcore.gsr)
tran 5n 1.6m 0 50n

* ---- falling threshold from the slow fall -------------------------------------------------
let vth_fall_v = -1
meas tran vs_mid find v(vs) at=90u
let okh_mid = vs_mid / 2
meas tran t_slow when v(xafe.okh)=$&okh_mid fall=last
meas tran vth_fall_v find v(vddl) at=$&t_slow
echo vth_fall_v = $&vth_fall_v

* ---- switches closed: gate above 10 % of V_S -----------------------------------------------
* The gate is taken to ground: VN is pushed 0.25 V under ground as S2 opens, which would read as
* S2 still on against its lower terminal.
let von = 0.1 * v(vs)
let on1 = v(xafe.xcore.g1) gt von
let on2 = v(xafe.xcore.g2) gt von
let onr = v(xafe.xcore.gsr) gt von
let on_all = on1 * on2 * onr
let on_any = (on1 + on2 + onr) gt 0

* ---- delay from the crossing to the last switch open ----------------------------------------
* The figure is withheld unless all three were on before the fall and none is on at 70 us.
meas tran on_before min on_all from=45u to=50u
meas tran on_end max on_any from=69u to=70u
if vth_fall_v > 0
  meas tran t_cross when v(vddl)=$&vth_fall_v fall=1
  meas tran vs_fall find v(vs) at=50u
  let von_v = 0.1 * vs_fall
  let t_last = 0
  foreach g g1 g2 gsr
    let t_g = 1
    meas tran t_g when v(xafe.xcore.$g)=$&von_v fall=last from=45u to=70u
    if t_g > t_last
      let t_last = t_g
    end
  end
  let reset_delay_us = (t_last - t_cross) * 1e6
  let vddl_open_v = -1
  meas tran vddl_open_v find v(vddl) at=$&t_last
  echo phases_on = $&on_before
  echo vddl_at_open_v = $&vddl_open_v
  if on_before > 0.5 and on_end < 0.5
    echo reset_delay_us = $&reset_delay_us
  else
    echo fast_reset: switches not on before the fall or still on after it, reset_delay_us withheld
  end
end
.endc
.end
