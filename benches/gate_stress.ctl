* ============================================================================
* gate_stress.ctl   largest gate voltage of the switches and boosted drivers
* ============================================================================
.control
* Sourced after the transient of a whole-circuit bench. Every switch gate to ground and to
* each channel terminal, and every device of the boosted drivers that rides above V_S.
* The core is simulated extracted, where a driver's inner net gi is xd1_gi, not xd1.gi.
let gs_g1 = v(xafe.xcore.g1)
let gs_g2 = v(xafe.xcore.g2)
let gs_g3 = v(xafe.xcore.g3)
let gs_g4 = v(xafe.xcore.g4)
let gs_g5 = v(xafe.xcore.g5)
let gs_gsr = v(xafe.xcore.gsr)
let gs_cta = v(xafe.cta)
let gs_vp = v(vp)
let gs_vn = v(vn)
let gs_ctx = v(ctx)
let gs_vb = v(xafe.xcore.vb)
let gate_max_v = 0
foreach d gs_g1 gs_g1-gs_vp gs_g1-gs_cta gs_g2 gs_g2-gs_vn gs_g3 gs_g3-gs_vp gs_g3-gs_vn gs_g4 gs_g4-gs_vp gs_g5 gs_g5-gs_vn gs_g5-gs_cta gs_gsr gs_gsr-gs_cta gs_gsr-gs_ctx
  let s = vecmax(abs($d))
  let gate_max_v = gate_max_v + (s - gate_max_v) * (s gt gate_max_v)
end

* boosted drivers, whose outputs are the gates of S1, S5 and SR
foreach inst xd1 xd5 xdr
  let b_gi = v(xafe.xcore.{$inst}_gi)
  let b_x = v(xafe.xcore.{$inst}_x)
  let b_bt = v(xafe.xcore.{$inst}_bt)
  let b_bb = v(xafe.xcore.{$inst}_bb)
  let b_inb = v(xafe.xcore.{$inst}_inb)
  let b_on = v(xafe.xcore.{$inst}_on)
  let b_offd = v(xafe.xcore.{$inst}_offd)
  foreach d b_gi b_gi-gs_vb b_gi-b_bt b_x b_x-b_bt b_x-b_gi b_on-b_x b_on-b_bb b_gi-b_bb b_gi-gs_cta b_inb-b_gi b_offd-b_bb
    let s = vecmax(abs($d))
    let gate_max_v = gate_max_v + (s - gate_max_v) * (s gt gate_max_v)
  end
end
foreach d v(xafe.xcore.xd1_x)-gs_g1 v(xafe.xcore.xd1_inb)-gs_g1 v(xafe.xcore.xd5_x)-gs_g5 v(xafe.xcore.xd5_inb)-gs_g5 v(xafe.xcore.xdr_x)-gs_gsr v(xafe.xcore.xdr_inb)-gs_gsr
  let s = vecmax(abs($d))
  let gate_max_v = gate_max_v + (s - gate_max_v) * (s gt gate_max_v)
end
echo gate_max_v = $&gate_max_v
.endc
