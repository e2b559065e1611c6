Cold start: bridge alone charges 10 nF, sequencer unpowered
* ============================================================================
* cold_start.sp   cold start from an empty C_S, VDDL at 0 V
* ============================================================================
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/sshc_top.spice
.param vdd = 3.0

* ---- piezo, MEMS range ----------------------------------------------------------------------
ip   vn vp dc 0 sin(0 18.8u 10k 0 0 0)
cp   vp vn 100p
rp   vp vn 10meg

* ---- empty storage, logic rail held at 0 V, sequencer inputs low -----------------------------
cs    vs 0 10n
vvddl vddl 0 0
vclk  clk 0 0
ven   en 0 0
vrange range 0 0
cx    ctx 0 470n

xtop vp vn vs 0 vddl ctx clk en range sshc_top

.ic v(vs)=0 v(vp)=0 v(vn)=0 v(ctx)=0
.option klu
.control
set num_threads=1
save v(vs) v(vp) v(vn) v(xtop.xafe.vr) v(xtop.xafe.vmax) v(xtop.xafe.condh) v(xtop.xafe.spg)
* The run stops once V_S passes 2.0 V; a run that never gets there goes on to 8 ms.
stop when v(vs) gt 2.02
tran 100n 8m 0 1u
set wr_singlescale
set wr_vecnames
wrdata cold_start.txt v(vs)

* time to 2.0 V; a run that never gets there prints a time past the record
let vs_end = vecmax(v(vs))
let t_2v0_ms = 99
if vs_end gt 2.0
  meas tran t_2v0 when v(vs)=2.0 rise=1
  let t_2v0_ms = 1e3 * t_2v0
end
echo t_2v0_ms = $&t_2v0_ms
echo vs_end_v = $&vs_end

* V_S at which the ZC takes SPASS over: its gate first pulled 0.5 V under the well
let zc_up = v(xtop.xafe.vmax) - v(xtop.xafe.spg) - 0.5
meas tran t_alive when zc_up=0 rise=1
meas tran vs_alive find v(vs) at=t_alive
echo vs_zc_alive_v = $&vs_alive

* largest forward bias of a p+/n-well junction on the cold-start path: the bridge PMOS
* (wells at VR) and SPASS (well on VMAX)
let vr = v(xtop.xafe.vr)
let vmax = v(xtop.xafe.vmax)
let s1 = vecmax(vp - vr)
let s2 = vecmax(vn - vr)
let pwell_bridge_v = s1 + (s2 - s1) * (s2 gt s1)
let s1 = vecmax(vr - vmax)
let s2 = vecmax(vs - vmax)
let pwell_spass_v = s1 + (s2 - s1) * (s2 gt s1)
let pwell_fwd_max_v = pwell_bridge_v + (pwell_spass_v - pwell_bridge_v) * (pwell_spass_v gt pwell_bridge_v)
echo pwell_bridge_v = $&pwell_bridge_v
echo pwell_spass_v = $&pwell_spass_v
echo pwell_fwd_max_v = $&pwell_fwd_max_v
.endc
.end
