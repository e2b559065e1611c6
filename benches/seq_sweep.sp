Start synchroniser: COND's rise and fall swept across CLK's edge, kit cells
* ============================================================================
* seq_sweep.sp   kit-cell sequencer, COND edges swept across CLK
* ============================================================================
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../build/xschem/sshc_lsdn.spice
.include ../build/seq/sshc_seq.spice
.param vdd  = 3.0
.param vddl = 1.8

* ---- record -----------------------------------------------------------------------------
* CLK's edge k crosses VDDL/2 at tedge + k*tper. COND rises near edge 1 and, once the
* blanking has armed the trigger, falls near edge 21. The flip is over by edge 30. half sets
* the steps either side of each boundary (make seq-sweep runs half = 10). In the late records
* COND falls at the arming edge 19 instead and rises again at edge 23 with an onset dip at 25.
.param tper     = 500n
.param tedge    = 101n
.param rise_off = -125n
.param fall_off = -125n
.param pol      = 1
.param half     = 1
.param again    = 0
.param t_rise   = {tedge + tper + rise_off}
.param t_fall   = {tedge + 21*tper + fall_off}
.param t_again  = {tedge + 23*tper - 125n + (1 - again)*1m}
.param t_dip    = {t_again + 2*tper}

* ---- logic rail ----------------------------------------------------------------------------
vvddl  vddl_s 0 {vddl}
rvddl  vddl_s vddl 10
cvddl  vddl 0 100p

* ---- clock and static inputs ---------------------------------------------------------------
vclk   clk_s 0 pulse(0 {vddl} {tedge - 1n} 2n 2n 248n {tper})
rclk   clk_s clk 50
ven    en_s 0 pwl(0 0 20n 0 22n {vddl})
ren    en_s en 50
vrange range_s 0 0
rrange range_s range 50
vrs    rs_s 0 0
rrs    rs_s restart 50

* VDDL_OK and POL come from V_S-domain sources through the down-shifters, as in the chip.
vokh   okh 0 {vdd}
xdok   okh vddl_ok vddl 0 sshc_lsdn
vpolh  polh 0 {pol*vdd}
xdpol  polh pol vddl 0 sshc_lsdn

* COND's source edge is about a kit cell's (200 ps), centred on t_rise and t_fall. The
* second conduction and its 400 ns dip lie past the record unless again = 1.
vcond  cond_s 0 pwl(0 0 {t_rise - 100p} 0 {t_rise + 100p} {vddl}
+                   {t_fall - 100p} {vddl} {t_fall + 100p} 0
+                   {t_again - 100p} 0 {t_again + 100p} {vddl}
+                   {t_dip - 100p} {vddl} {t_dip + 100p} 0
+                   {t_dip + 400n - 100p} 0 {t_dip + 400n + 100p} {vddl})
rcond  cond_s cond 50

* ---- sequencer under test, up-shifter inputs as loads --------------------------------------
xseq   clk en range cond pol vddl_ok restart pp p0 pn sr fl vddl 0 sshc_seq
cpp    pp 0 5f
cp0    p0 0 5f
cpn    pn 0 5f
csr    sr 0 5f
cfl    fl 0 5f
vhalf  half_n 0 {half}

* Kit-cell flops settle wrong at looser tolerances.
.option reltol=1e-4 trtol=1 klu

.control
set num_threads=1
save v(clk) v(cond) v(pp) v(p0) v(pn) v(sr) v(fl) v(vddl) v(half_n)
+    v(xseq.n_gate_en) v(xseq.n_gclk) v(xseq.n_idle_r) v(xseq.n_armed_r)

* ---- plan -------------------------------------------------------------------------------
* COND's rise wakes the clock gate through GATE, and the gate's latch closes on CLK's rise,
* so the first gated clock can only be clipped where GATE arrives with that edge. Short
* records find that point for the rise by bisection. The flip records then step COND's rise
* across it and, one record behind, COND's armed fall across the same point moved by the
* fall's own delay to GATE, measured in the first flip record (whose fall is at a safe time).
* The late records then step a COND fall across the gated clock's arming edge 19 (also
* measured in the first flip record). Such a fall must leave the state IDLE with the gate
* closed and no flip, or flip at once, and the next conduction's onset dip must never flip.
let tper = 500e-9
let tedge = 101e-9
let clk1_at = tedge + tper
let clk21_at = tedge + 21 * tper
let step = 10e-12
let safe = -125e-9
let lo = -800e-12
let hi = 300e-12
let bisections = 10
let half = 0
let nflips = 0
let k = 0
let d_rise = 1
let d_fall = 1
let rise_centre = 0
let fall_centre = 0
let bracket = 0
let steps = 0
let misflips = 0
let rise_early = 0
let rise_late = 0
let fall_early = 0
let fall_late = 0
let sweep_rise = 0
let sweep_fall = 0
let rise_at = 0
let fall_at = 0
let late_at = 0
let late_off = 0
let late_centre = 0
let d_late = 1
let nlate = 2
let late_idle = 0
let late_flip = 0
let polv = 1
let tstop = tedge + 30 * tper + 300e-9
let tlate = tedge + 29 * tper + 300e-9
let clk19_at = tedge + 19 * tper
let tshort = clk1_at + 300e-9

* ---- rise boundary: bracket ends, then bisection ----------------------------------------
* Offsets are from CLK's edge at the source. A bracket whose ends do not fall on either side
* of the boundary voids the sweep.
while const.k lt (const.bisections + 2)
  let const.rise_at = (const.lo + const.hi) / 2
  if const.k eq 0
    let const.rise_at = const.lo
  end
  if const.k eq 1
    let const.rise_at = const.hi
  end
  alterparam rise_off = $&const.rise_at
  alterparam fall_off = $&const.safe
  reset
  tran 50p $&const.tshort 0 10n

  let n = length(time)
  let t0 = time[0,n-2]
  let t1 = time[1,n-1]
  let thr = v(vddl)[n-1] / 2
  let const.half = floor(v(half_n)[n-1] + 0.5)
  let a = v(cond)[0,n-2]
  let b = v(cond)[1,n-1]
  let tx = t0 + (thr - a) / (b - a + (b eq a)) * (t1 - t0)
  let e = (a lt thr) * (b ge thr)
  let cond_rise = vecmin(e * tx + (1 - e))
  let a = v(xseq.n_gate_en)[0,n-2]
  let b = v(xseq.n_gate_en)[1,n-1]
  let tx = t0 + (thr - a) / (b - a + (b eq a)) * (t1 - t0)
  let e = (a lt thr) * (b ge thr) * (t1 gt cond_rise)
  let gate_rise = vecmin(e * tx + (1 - e))
  let a = v(xseq.n_gclk)[0,n-2] gt thr
  let b = v(xseq.n_gclk)[1,n-1] gt thr
  let e = (b gt a) * (t1 gt cond_rise)
  let caught_now = vecmin(e * t1 + (1 - e)) lt (const.clk1_at + const.tper / 2)
  let const.d_rise = gate_rise - cond_rise
  let offset_ps = const.rise_at * 1e12
  echo bisection $&const.k rise $&offset_ps ps caught $&caught_now
  if const.k eq 0
    let const.bracket = caught_now
  end
  if const.k eq 1
    let const.bracket = const.bracket * (1 - caught_now)
  end
  if const.k ge 2
    if caught_now
      let const.lo = const.rise_at
    else
      let const.hi = const.rise_at
    end
  end
  let const.k = const.k + 1
  destroy all
end
let rise_centre = (lo + hi) / 2
let rise_centre_ps = rise_centre * 1e12
let d_rise_ps = d_rise * 1e12
echo rise boundary $&rise_centre_ps ps from CLK with COND to GATE $&d_rise_ps ps

* ---- flip records --------------------------------------------------------------------------
* Record i steps the rise to rise_centre + (i - half)*10 ps and the fall to
* fall_centre + (i - 1 - half)*10 ps. The first record's fall and the last record's rise sit
* at the safe time, mid low phase. POL alternates.
let nflips = 2 * half + 2
let k = 0
while const.k lt const.nflips
  let const.sweep_rise = const.k le (2 * const.half)
  let const.sweep_fall = const.k ge 1
  let const.rise_at = const.safe
  let const.fall_at = const.safe
  if const.sweep_rise
    let const.rise_at = const.rise_centre + (const.k - const.half) * const.step
  end
  if const.sweep_fall
    let const.fall_at = const.fall_centre + (const.k - 1 - const.half) * const.step
  end
  let const.polv = 1 - (const.k - 2 * floor(const.k / 2))
  alterparam rise_off = $&const.rise_at
  alterparam fall_off = $&const.fall_at
  alterparam pol = $&const.polv
  reset
  tran 50p $&const.tstop 0 10n

  * ---- waveforms as vectors -------------------------------------------------------------
  let n = length(time)
  let t0 = time[0,n-2]
  let t1 = time[1,n-1]
  let thr = v(vddl)[n-1] / 2
  let quiet = v(vddl)[n-1] / 4
  let tenth = v(vddl)[n-1] / 10
  let clk_v = v(clk)
  let cond_v = v(cond)
  let gate_v = v(xseq.n_gate_en)
  let gclk_v = v(xseq.n_gclk)
  let pp_v = v(pp)
  let p0_v = v(p0)
  let pn_v = v(pn)
  let sr_v = v(sr)
  let fl_v = v(fl)

  * ---- edge times, interpolated ---------------------------------------------------------
  * A missing edge leaves the sentinel 1 s, which fails every check below.
  let a = clk_v[0,n-2]
  let b = clk_v[1,n-1]
  let tx = t0 + (thr - a) / (b - a + (b eq a)) * (t1 - t0)
  let e = (a lt thr) * (b ge thr) * (t1 gt (const.clk1_at - 5e-9))
  let clk1 = vecmin(e * tx + (1 - e))
  let e = (a lt thr) * (b ge thr) * (t1 gt (const.clk21_at - 5e-9))
  let clk21 = vecmin(e * tx + (1 - e))
  let e = (a lt thr) * (b ge thr) * (t1 gt (const.clk19_at - 5e-9))
  let clk19 = vecmin(e * tx + (1 - e))
  let a = gclk_v[0,n-2]
  let b = gclk_v[1,n-1]
  let tx = t0 + (thr - a) / (b - a + (b eq a)) * (t1 - t0)
  let e = (a lt thr) * (b ge thr) * (t1 gt clk19)
  let gclk19 = vecmin(e * tx + (1 - e))

  let a = cond_v[0,n-2]
  let b = cond_v[1,n-1]
  let tx = t0 + (thr - a) / (b - a + (b eq a)) * (t1 - t0)
  let e = (a lt thr) * (b ge thr)
  let cond_rise = vecmin(e * tx + (1 - e))
  let e = (a gt thr) * (b le thr)
  let cond_fall = vecmin(e * tx + (1 - e))

  let a = gate_v[0,n-2]
  let b = gate_v[1,n-1]
  let tx = t0 + (thr - a) / (b - a + (b eq a)) * (t1 - t0)
  let e = (a lt thr) * (b ge thr) * (t1 gt cond_rise)
  let gate_rise = vecmin(e * tx + (1 - e))
  let e = (a lt thr) * (b ge thr) * (t1 gt cond_fall)
  let gate_fall = vecmin(e * tx + (1 - e))

  let a = gclk_v[0,n-2] gt thr
  let b = gclk_v[1,n-1] gt thr
  let e = (b gt a) * (t1 gt cond_rise)
  let gclk_rise = vecmin(e * t1 + (1 - e))
  let e = (b gt a) * (t1 gt cond_fall)
  let gclk_fall = vecmin(e * t1 + (1 - e))
  let gclk_edges = floor(mean(b gt a) * (n - 1) + 0.5)

  * ---- outputs: edge counts and times ---------------------------------------------------
  let a = pp_v[0,n-2] gt thr
  let b = pp_v[1,n-1] gt thr
  let pp_up = floor(mean(b gt a) * (n - 1) + 0.5)
  let pp_down = floor(mean(a gt b) * (n - 1) + 0.5)
  let pp_r = vecmin((b gt a) * t1 + (1 - (b gt a)))
  let pp_f = vecmin((a gt b) * t1 + (1 - (a gt b)))
  let a = p0_v[0,n-2] gt thr
  let b = p0_v[1,n-1] gt thr
  let p0_up = floor(mean(b gt a) * (n - 1) + 0.5)
  let p0_down = floor(mean(a gt b) * (n - 1) + 0.5)
  let p0_r = vecmin((b gt a) * t1 + (1 - (b gt a)))
  let p0_f = vecmin((a gt b) * t1 + (1 - (a gt b)))
  let a = pn_v[0,n-2] gt thr
  let b = pn_v[1,n-1] gt thr
  let pn_up = floor(mean(b gt a) * (n - 1) + 0.5)
  let pn_down = floor(mean(a gt b) * (n - 1) + 0.5)
  let pn_r = vecmin((b gt a) * t1 + (1 - (b gt a)))
  let pn_f = vecmin((a gt b) * t1 + (1 - (a gt b)))
  let a = fl_v[0,n-2] gt thr
  let b = fl_v[1,n-1] gt thr
  let fl_up = floor(mean(b gt a) * (n - 1) + 0.5)
  let fl_down = floor(mean(a gt b) * (n - 1) + 0.5)
  let fl_r = vecmin((b gt a) * t1 + (1 - (b gt a)))
  let fl_f = vecmin((a gt b) * t1 + (1 - (a gt b)))

  let first_r = const.polv * pp_r + (1 - const.polv) * pn_r
  let first_f = const.polv * pp_f + (1 - const.polv) * pn_f
  let last_r = const.polv * pn_r + (1 - const.polv) * pp_r
  let last_f = const.polv * pn_f + (1 - const.polv) * pp_f

  * ---- checks ---------------------------------------------------------------------------
  * Phases and their gaps are one clock (MEMS). FLIP rises at COND's fall and drops one
  * clock after the last phase.
  let tol = 20e-9
  let ok_count = (fl_up eq 1) * (fl_down eq 1) * (pp_up eq 1) * (pp_down eq 1)
  let ok_count = ok_count * (p0_up eq 1) * (p0_down eq 1) * (pn_up eq 1) * (pn_down eq 1)
  let ok_sr = vecmax(sr_v) lt quiet
  let ok_order = (first_r lt p0_r) * (p0_r lt last_r) * (fl_r lt first_r)
  let ok_width = (abs(first_f - first_r - const.tper) lt tol) * (abs(p0_f - p0_r - const.tper) lt tol)
  let ok_width = ok_width * (abs(last_f - last_r - const.tper) lt tol)
  let ok_gaps = (abs(p0_r - first_f - const.tper) lt tol) * (abs(last_r - p0_f - const.tper) lt tol)
  let ok_gaps = ok_gaps * (abs(fl_f - last_f - const.tper) lt tol)
  let ok_flip = (abs(fl_r - cond_fall) lt 10e-9) * ((first_r - cond_fall) gt (1.5 * const.tper))
  let ok_flip = ok_flip * ((first_r - cond_fall) lt (3.5 * const.tper))
  let both = ((pp_v gt tenth) + (p0_v gt tenth) + (pn_v gt tenth)) gt 1
  let ok_overlap = vecmax(both) lt 0.5
  let pre = time lt cond_fall
  let post = time gt (fl_f + 5e-9)
  let moving = (pp_v gt quiet) + (p0_v gt quiet) + (pn_v gt quiet) + (fl_v gt quiet)
  let ok_quiet = (vecmax(moving * pre) lt 0.5) * (vecmax(moving * post) lt 0.5)
  let ok_end = (v(xseq.n_idle_r)[n-1] gt thr) * (gate_v[n-1] lt thr)
  let fault = 1 - ok_count * ok_sr * ok_order * ok_width * ok_gaps * ok_flip * ok_overlap * ok_quiet * ok_end

  * ---- which CLK edge took each COND edge -----------------------------------------------
  let rise_edge = 1 + (gclk_rise gt (clk1 + const.tper / 2))
  let fall_edge = 21 + (gclk_fall gt (clk21 + const.tper / 2))
  let rise_ps = (cond_rise - clk1) * 1e12
  let fall_ps = (cond_fall - clk21) * 1e12
  let gate_rise_ps = (gate_rise - clk1) * 1e12
  let gate_fall_ps = (gate_fall - clk21) * 1e12
  echo flip $&const.k pol $&const.polv rise $&rise_ps ps GATE $&gate_rise_ps ps edge $&rise_edge fall $&fall_ps ps GATE $&gate_fall_ps ps edge $&fall_edge gclk edges $&gclk_edges fault $&fault
  if fault
    echo flip $&const.k checks: count $&ok_count sr $&ok_sr order $&ok_order width $&ok_width gaps $&ok_gaps flip $&ok_flip overlap $&ok_overlap quiet $&ok_quiet end $&ok_end
  end

  * ---- tallies --------------------------------------------------------------------------
  if const.k eq 0
    let const.d_fall = gate_fall - cond_fall
    let const.fall_centre = const.rise_centre + const.d_rise - const.d_fall
    let fall_centre_ps = const.fall_centre * 1e12
    let d_fall_ps = const.d_fall * 1e12
    echo fall boundary $&fall_centre_ps ps from CLK with COND to GATE $&d_fall_ps ps
    let const.d_late = gclk19 - clk19
    let const.late_centre = gclk19 - const.clk19_at
    let late_centre_ps = const.late_centre * 1e12
    let d_late_ps = const.d_late * 1e12
    echo arming edge $&late_centre_ps ps from CLK with the gated clock $&d_late_ps ps behind it
  end
  let const.rise_early = const.rise_early + const.sweep_rise * (rise_edge eq 1)
  let const.rise_late = const.rise_late + const.sweep_rise * (rise_edge eq 2)
  let const.fall_early = const.fall_early + const.sweep_fall * (fall_edge eq 21)
  let const.fall_late = const.fall_late + const.sweep_fall * (fall_edge eq 22)
  let const.misflips = const.misflips + fault * (const.sweep_rise + const.sweep_fall)
  let const.steps = const.steps + const.sweep_rise + const.sweep_fall
  let const.k = const.k + 1
  destroy all
end

* ---- late records ---------------------------------------------------------------------
* Record i puts COND's fall at late_centre + (i - 0.5)*10 ps from edge 19, one step either
* side of the gated clock's edge. POL alternates.
let k = 0
while const.k lt const.nlate
  let const.late_at = const.late_centre + (const.k - 0.5) * const.step
  let const.late_off = const.late_at - 2 * const.tper
  let const.polv = 1 - (const.k - 2 * floor(const.k / 2))
  alterparam rise_off = $&const.safe
  alterparam fall_off = $&const.late_off
  alterparam pol = $&const.polv
  alterparam again = 1
  reset
  tran 50p $&const.tlate 0 10n

  let n = length(time)
  let t0 = time[0,n-2]
  let t1 = time[1,n-1]
  let thr = v(vddl)[n-1] / 2
  let quiet = v(vddl)[n-1] / 4
  let tenth = v(vddl)[n-1] / 10
  let gate_v = v(xseq.n_gate_en)
  let idle_v = v(xseq.n_idle_r)
  let armed_v = v(xseq.n_armed_r)
  let pp_v = v(pp)
  let p0_v = v(p0)
  let pn_v = v(pn)
  let sr_v = v(sr)
  let fl_v = v(fl)

  let a = v(clk)[0,n-2]
  let b = v(clk)[1,n-1]
  let tx = t0 + (thr - a) / (b - a + (b eq a)) * (t1 - t0)
  let e = (a lt thr) * (b ge thr) * (t1 gt (const.clk19_at - 5e-9))
  let clk19 = vecmin(e * tx + (1 - e))
  let a = v(cond)[0,n-2]
  let b = v(cond)[1,n-1]
  let tx = t0 + (thr - a) / (b - a + (b eq a)) * (t1 - t0)
  let e = (a gt thr) * (b le thr)
  let cond_fall = vecmin(e * tx + (1 - e))
  let e = (a lt thr) * (b ge thr) * (t1 gt cond_fall)
  let again_rise = vecmin(e * tx + (1 - e))

  let a = pp_v[0,n-2] gt thr
  let b = pp_v[1,n-1] gt thr
  let pp_up = floor(mean(b gt a) * (n - 1) + 0.5)
  let pp_down = floor(mean(a gt b) * (n - 1) + 0.5)
  let pp_r = vecmin((b gt a) * t1 + (1 - (b gt a)))
  let pp_f = vecmin((a gt b) * t1 + (1 - (a gt b)))
  let a = p0_v[0,n-2] gt thr
  let b = p0_v[1,n-1] gt thr
  let p0_up = floor(mean(b gt a) * (n - 1) + 0.5)
  let p0_down = floor(mean(a gt b) * (n - 1) + 0.5)
  let p0_r = vecmin((b gt a) * t1 + (1 - (b gt a)))
  let p0_f = vecmin((a gt b) * t1 + (1 - (a gt b)))
  let a = pn_v[0,n-2] gt thr
  let b = pn_v[1,n-1] gt thr
  let pn_up = floor(mean(b gt a) * (n - 1) + 0.5)
  let pn_down = floor(mean(a gt b) * (n - 1) + 0.5)
  let pn_r = vecmin((b gt a) * t1 + (1 - (b gt a)))
  let pn_f = vecmin((a gt b) * t1 + (1 - (a gt b)))
  let a = fl_v[0,n-2] gt thr
  let b = fl_v[1,n-1] gt thr
  let fl_up = floor(mean(b gt a) * (n - 1) + 0.5)
  let fl_down = floor(mean(a gt b) * (n - 1) + 0.5)
  let fl_r = vecmin((b gt a) * t1 + (1 - (b gt a)))
  let fl_f = vecmin((a gt b) * t1 + (1 - (a gt b)))

  let first_r = const.polv * pp_r + (1 - const.polv) * pn_r
  let first_f = const.polv * pp_f + (1 - const.polv) * pn_f
  let last_r = const.polv * pn_r + (1 - const.polv) * pp_r
  let last_f = const.polv * pn_f + (1 - const.polv) * pp_f

  * ---- checks ---------------------------------------------------------------------------
  * Without a flip the state is IDLE with the gate closed before the second rise, and the
  * dip restarts that conduction's blanking. A flip is the armed flip of the main records.
  let tol = 20e-9
  let moving = (pp_v gt quiet) + (p0_v gt quiet) + (pn_v gt quiet) + (fl_v gt quiet)
  let ok_sr = vecmax(sr_v) lt quiet
  let before = (time gt (again_rise - 100e-9)) * (time lt (again_rise - 5e-9))
  let ok_idle = (vecmin(before * (idle_v gt thr) + (1 - before)) gt 0.5) * (vecmax(before * (gate_v gt thr)) lt 0.5)
  let ok_blank = (idle_v[n-1] lt thr) * (armed_v[n-1] lt thr) * (gate_v[n-1] gt thr)
  let ok_none = (vecmax(moving) lt 0.5) * ok_sr * ok_idle * ok_blank

  let ok_count = (fl_up eq 1) * (fl_down eq 1) * (pp_up eq 1) * (pp_down eq 1)
  let ok_count = ok_count * (p0_up eq 1) * (p0_down eq 1) * (pn_up eq 1) * (pn_down eq 1)
  let ok_order = (first_r lt p0_r) * (p0_r lt last_r) * (fl_r lt first_r)
  let ok_width = (abs(first_f - first_r - const.tper) lt tol) * (abs(p0_f - p0_r - const.tper) lt tol)
  let ok_width = ok_width * (abs(last_f - last_r - const.tper) lt tol)
  let ok_gaps = (abs(p0_r - first_f - const.tper) lt tol) * (abs(last_r - p0_f - const.tper) lt tol)
  let ok_gaps = ok_gaps * (abs(fl_f - last_f - const.tper) lt tol)
  let ok_flip = (abs(fl_r - cond_fall) lt 10e-9) * ((first_r - cond_fall) gt (1.5 * const.tper))
  let ok_flip = ok_flip * ((first_r - cond_fall) lt (3.5 * const.tper))
  let both = ((pp_v gt tenth) + (p0_v gt tenth) + (pn_v gt tenth)) gt 1
  let ok_overlap = vecmax(both) lt 0.5
  let pre = time lt cond_fall
  let post = time gt (fl_f + 5e-9)
  let ok_quiet = (vecmax(moving * pre) lt 0.5) * (vecmax(moving * post) lt 0.5)
  let ok_one = ok_count * ok_sr * ok_order * ok_width * ok_gaps * ok_flip * ok_overlap * ok_quiet
  let ok_one = ok_one * (armed_v[n-1] lt thr)

  let flipped = fl_up gt 0
  let fault = 1 - (1 - flipped) * ok_none - flipped * ok_one
  let fall_ps = (cond_fall - clk19) * 1e12
  echo late $&const.k pol $&const.polv fall $&fall_ps ps from edge 19 flips $&fl_up fault $&fault
  if fault
    echo late $&const.k checks: none $&ok_none idle $&ok_idle blank $&ok_blank count $&ok_count order $&ok_order width $&ok_width gaps $&ok_gaps flip $&ok_flip quiet $&ok_quiet
  end

  let const.late_idle = const.late_idle + (1 - flipped) * ok_none
  let const.late_flip = const.late_flip + flipped * ok_one
  let const.misflips = const.misflips + fault
  let const.steps = const.steps + 1
  let const.k = const.k + 1
  destroy all
end
alterparam again = 0

* ---- figures ------------------------------------------------------------------------------
* A faulty record fails both steps it holds. A sweep without steps taken on both CLK edges
* missed the boundary, so misflips is withheld.
echo rise sweep: $&rise_early steps on edge 1 and $&rise_late on edge 2
echo fall sweep: $&fall_early steps on edge 21 and $&fall_late on edge 22
echo late sweep: $&late_idle steps disarmed and $&late_flip flipped at once
echo steps = $&steps
let covered = bracket * (d_rise lt 1) * (d_fall lt 1) * (rise_early gt 0) * (rise_late gt 0)
let covered = covered * (fall_early gt 0) * (fall_late gt 0) * (d_late lt 1)
let covered = covered * (steps eq 2 * nflips - 2 + nlate)
if covered
  echo misflips = $&misflips
else
  echo seq_sweep: a sweep missed the clock gate boundary so misflips is withheld
end
.endc
.end
