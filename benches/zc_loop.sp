ZC loop: stability of the SPASS drop regulator
* ============================================================================
* zc_loop.sp   ZC, SPASS, bias, bridge and piezo: loop gain and onset
* ============================================================================
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/sshc_bias.spice
.include ../build/xschem/sshc_zc.spice
.include ../build/xschem/sshc_pass.spice
.include ../build/xschem/sshc_bridge.spice
.param vdd = 3.0

* ---- one regulated rectifier path --------------------------------------------
* The loop is broken between the ZC's output and SPASS's gate, the one point that
* every path around it crosses. VR itself is not a single-path point: MPD's source
* sits on it and sets SPASS's gate drive. A 0 V probe and a current injector at the
* break give the loop gain with both sides loaded (two copies of each case, one for
* each injection), and leave the DC operating point closed.
.subckt loopcase sup av=0 ai=0 cp=100p
xbias vs 0 ibzc ibpol ibok ibvb ibrt sshc_bias
xzc   vr vs vmax spg cond 0 ibzc 0 sshc_zc
xpass vr vs spgp vmax 0 sshc_pass
xbr   vp vn vr 0 sshc_bridge
vpr   spgp spg dc 0 ac {av}
ipr   0 spgp dc 0 ac {ai}
ccond cond 0 5f
xmpol ibpol ibpol 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 nf=1
xmok ibok ibok 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 nf=1
xmvb ibvb ibvb 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 nf=1
xmrt ibrt ibrt 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 nf=1
cpz   vp vn {cp}
rpz   vp vn 10meg
cs    vs 0 1u
rs    sup vs 1k
.ends

vsup sup 0 {vdd}

* ---- the four cases: load and DC piezo current, voltage and current injection ----------
xv1 sup loopcase av=1 cp=100p
iv1 xv1.vn xv1.vp dc 1u
xi1 sup loopcase ai=1 cp=100p
ii1 xi1.vn xi1.vp dc 1u
xv2 sup loopcase av=1 cp=100p
iv2 xv2.vn xv2.vp dc 18.8u
xi2 sup loopcase ai=1 cp=100p
ii2 xi2.vn xi2.vp dc 18.8u
xv3 sup loopcase av=1 cp=4.7n
iv3 xv3.vn xv3.vp dc 1u
xi3 sup loopcase ai=1 cp=4.7n
ii3 xi3.vn xi3.vp dc 1u
xv4 sup loopcase av=1 cp=4.7n
iv4 xv4.vn xv4.vp dc 17.7u
xi4 sup loopcase ai=1 cp=4.7n
ii4 xi4.vn xi4.vp dc 17.7u

* ---- onset: MEMS current, VP arriving from below V_S ----------------------------
* The loop is closed here (the probe is 0 V). Starts from rest with C_S charged: the
* bias and the ZC come up during the first 100 us, while VP still rises from
* 1.2 V below V_S, and the current ramps to its peak as conduction begins.
x5 sup loopcase cp=100p
i5 x5.vn x5.vp dc 0 pwl(0 0 100u 0 101u 2u 105u 18.8u 140u 18.8u)
.ic v(x5.vs)={vdd} v(x5.vp)={vdd-1.2} v(x5.vn)=0 v(x5.vr)={vdd-1.2} v(x5.spg)={vdd} v(x5.vmax)={vdd}

.save v(xv1.spg) v(xv1.spgp) v(xv2.spg) v(xv2.spgp) v(xv3.spg) v(xv3.spgp) v(xv4.spg) v(xv4.spgp)
.save i(v.xi1.vpr) i(v.xi2.vpr) i(v.xi3.vpr) i(v.xi4.vpr)
.save v(xv1.vr) v(xv1.vs) v(xv2.vr) v(xv2.vs) v(xv3.vr) v(xv3.vs) v(xv4.vr) v(xv4.vs)
.save v(x5.vr) v(x5.vs) v(x5.cond) v(x5.spg)

.control
set num_threads=1
op
let drop_mv = 1000*(v(xv2.vr) - v(xv2.vs))
echo drop_mv = $&drop_mv
let drop_1u_mems_mv = 1000*(v(xv1.vr) - v(xv1.vs))
let drop_1u_bulk_mv = 1000*(v(xv3.vr) - v(xv3.vs))
let drop_17u7_bulk_mv = 1000*(v(xv4.vr) - v(xv4.vs))
echo drop_1u_mems_mv = $&drop_1u_mems_mv
echo drop_1u_bulk_mv = $&drop_1u_bulk_mv
echo drop_17u7_bulk_mv = $&drop_17u7_bulk_mv

ac dec 40 10 1g

* ---- loop gain of each case ---------------------------------------------------------
* T = (Tv Ti - 1)/(Tv + Ti + 2), Tv = -v(return)/v(injected) from the voltage copy,
* Ti = i(into the ZC side)/i(into the SPASS side) from the current copy. Every 0 dB
* crossing is checked, rising or falling, with the phase taken from -180 to 180 deg;
* the case's margin is its worst. A case that never crosses prints its largest gain
* instead and takes no part in pm_deg.
let worst = 1000
let crossing_cases = 0
let failed_cases = 0
let n = length(frequency)
let ia1 = i(v.xi1.vpr)
let ia2 = i(v.xi2.vpr)
let ia3 = i(v.xi3.vpr)
let ia4 = i(v.xi4.vpr)
let tv1 = -v(xv1.spg)/v(xv1.spgp)
let tv2 = -v(xv2.spg)/v(xv2.spgp)
let tv3 = -v(xv3.spg)/v(xv3.spgp)
let tv4 = -v(xv4.spg)/v(xv4.spgp)
foreach k 1 2 3 4
  if $k eq 1
    set case = mems_1u
  end
  if $k eq 2
    set case = mems_18u8
  end
  if $k eq 3
    set case = bulk_1u
  end
  if $k eq 4
    set case = bulk_17u7
  end
  let tv = tv$k
  let ia = ia$k
  let ti = ia/(1 - ia)
  let t = (tv*ti - 1)/(tv + ti + 2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  let dcg = tdb[0]
  let gmax = vecmax(tdb)
  let pm = 1000
  let fc = 0
  let j = 1
  while j lt n
    let a = tdb[j-1]
    let b = tdb[j]
    if (a ge 0 and b lt 0) or (a lt 0 and b ge 0)
      let w = a/(a - b)
      let phc = tph[j-1] + w*(tph[j] - tph[j-1])
      let phw = phc - 360*floor((phc + 180)/360)
      let pmc = 180 - abs(phw)
      if pmc lt pm
        let pm = pmc
        let fc = frequency[j-1] + w*(frequency[j] - frequency[j-1])
      end
    end
    let j = j + 1
  end
  let fc_khz = real(fc)/1e3
  echo dc_gain_db_$case = $&dcg
  if pm lt 1000
    let crossing_cases = crossing_cases + 1
    echo fc_khz_$case = $&fc_khz
    echo pm_deg_$case = $&pm
    if pm lt worst
      let worst = pm
    end
  else
    echo gmax_db_$case = $&gmax
  end
  let ph0 = tph[0] - 360*floor((tph[0] + 180)/360)
  if dcg gt 0 and abs(ph0) gt 90
    let failed_cases = failed_cases + 1
    echo zc_loop: case $case has positive feedback above unity at DC
  end
end

* No crossing at all, or a case with positive feedback above unity, prints a margin of -1.
if crossing_cases eq 0 or failed_cases gt 0
  let worst = -1
end
echo pm_deg = $&worst

tran 10n 140u uic
let dr = 1000*(v(x5.vr) - v(x5.vs))
let half = v(x5.vs)/2
let trise = -1
meas tran trise when v(x5.cond)=half rise=1 td=50u
meas tran onset_peak_drop_mv max dr
let onset_min_drop_mv = -1e3
let tb0 = trise + 8u
let tb1 = trise + 20u
meas tran onset_min_drop_mv min dr from=tb0 to=tb1
meas tran cond_after_blank find v(x5.cond) at=tb0
.endc
.end
