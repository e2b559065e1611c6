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
* The ZC's VR input is fed through a huge inductor from the VR node, so the DC
* operating point is the closed-loop one, while the AC source reaches only the
* ZC input through a huge capacitor. Loop gain = -v(vr) / v(vrz).
.subckt loopcase sup ac cp=100p lb=1e9 cb=1
xbias vs 0 ibzc ibpol ibok ibvb ibrt sshc_bias
xzc   vrz vs vmax spg cond 0 ibzc 0 sshc_zc
xpass vr vs spg vmax 0 sshc_pass
xbr   vp vn vr 0 sshc_bridge
lbrk  vr vrz {lb}
cbrk  vrz ac {cb}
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
vac  ac 0 dc 0 ac 1

* ---- the four cases: load and DC piezo current --------------------------------
* A case whose loop gain stays below 0 dB at every frequency has no crossover
* and cannot ring; it prints fc_khz = 0 and a phase margin of 180.
x1 sup ac loopcase cp=100p
i1 x1.vn x1.vp dc 1u
x2 sup ac loopcase cp=100p
i2 x2.vn x2.vp dc 18.8u
x3 sup ac loopcase cp=4.7n
i3 x3.vn x3.vp dc 1u
x4 sup ac loopcase cp=4.7n
i4 x4.vn x4.vp dc 17.7u

* ---- onset: MEMS current, VP arriving from below V_S ----------------------------
* The loop is closed here (no break). Starts from rest with C_S charged: the
* bias and the ZC come up during the first 100 us, while VP still rises from
* 1.2 V below V_S, and the current ramps to its peak as conduction begins.
x5 sup 0 loopcase cp=100p lb=1n cb=1f
i5 x5.vn x5.vp dc 0 pwl(0 0 100u 0 101u 2u 105u 18.8u 140u 18.8u)
.ic v(x5.vs)={vdd} v(x5.vp)={vdd-1.2} v(x5.vn)=0 v(x5.vr)={vdd-1.2} v(x5.spg)={vdd} v(x5.vmax)={vdd}

.save v(x1.vr) v(x1.vrz) v(x1.vs) v(x2.vr) v(x2.vrz) v(x2.vs)
.save v(x3.vr) v(x3.vrz) v(x3.vs) v(x4.vr) v(x4.vrz) v(x4.vs)
.save v(x5.vr) v(x5.vs) v(x5.cond) v(x5.spg)

.control
set num_threads=1
op
let drop_mv = 1000*(v(x2.vr) - v(x2.vs))
echo drop_mv = $&drop_mv
let drop_1u_mems_mv = 1000*(v(x1.vr) - v(x1.vs))
let drop_1u_bulk_mv = 1000*(v(x3.vr) - v(x3.vs))
let drop_17u7_bulk_mv = 1000*(v(x4.vr) - v(x4.vs))
echo drop_1u_mems_mv = $&drop_1u_mems_mv
echo drop_1u_bulk_mv = $&drop_1u_bulk_mv
echo drop_17u7_bulk_mv = $&drop_17u7_bulk_mv

ac dec 40 10 1g
let worst = 180

* mems_1u
let t = -v(x1.vr)/v(x1.vrz)
let tdb = db(t)
let tph = 180/pi*cph(t)
let pm = -1
let fc = -1
let tmax = vecmax(tdb)
if tmax gt 0
  meas ac fc when tdb=0 fall=1
  if fc gt 0
    meas ac phc find tph at=fc
    let pm = 180 + phc
  end
else
  let pm = 180
  let fc = 0
end
let dcg = tdb[0]
let fc_khz = fc/1e3
echo loop_gain_db_mems_1u = $&dcg
echo fc_khz_mems_1u = $&fc_khz
echo pm_deg_mems_1u = $&pm
if pm lt worst
  let worst = pm
end

* mems_18u8
let t = -v(x2.vr)/v(x2.vrz)
let tdb = db(t)
let tph = 180/pi*cph(t)
let pm = -1
let fc = -1
let tmax = vecmax(tdb)
if tmax gt 0
  meas ac fc when tdb=0 fall=1
  if fc gt 0
    meas ac phc find tph at=fc
    let pm = 180 + phc
  end
else
  let pm = 180
  let fc = 0
end
let dcg = tdb[0]
let fc_khz = fc/1e3
echo loop_gain_db_mems_18u8 = $&dcg
echo fc_khz_mems_18u8 = $&fc_khz
echo pm_deg_mems_18u8 = $&pm
if pm lt worst
  let worst = pm
end

* bulk_1u
let t = -v(x3.vr)/v(x3.vrz)
let tdb = db(t)
let tph = 180/pi*cph(t)
let pm = -1
let fc = -1
let tmax = vecmax(tdb)
if tmax gt 0
  meas ac fc when tdb=0 fall=1
  if fc gt 0
    meas ac phc find tph at=fc
    let pm = 180 + phc
  end
else
  let pm = 180
  let fc = 0
end
let dcg = tdb[0]
let fc_khz = fc/1e3
echo loop_gain_db_bulk_1u = $&dcg
echo fc_khz_bulk_1u = $&fc_khz
echo pm_deg_bulk_1u = $&pm
if pm lt worst
  let worst = pm
end

* bulk_17u7
let t = -v(x4.vr)/v(x4.vrz)
let tdb = db(t)
let tph = 180/pi*cph(t)
let pm = -1
let fc = -1
let tmax = vecmax(tdb)
if tmax gt 0
  meas ac fc when tdb=0 fall=1
  if fc gt 0
    meas ac phc find tph at=fc
    let pm = 180 + phc
  end
else
  let pm = 180
  let fc = 0
end
let dcg = tdb[0]
let fc_khz = fc/1e3
echo loop_gain_db_bulk_17u7 = $&dcg
echo fc_khz_bulk_17u7 = $&fc_khz
echo pm_deg_bulk_17u7 = $&pm
if pm lt worst
  let worst = pm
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
