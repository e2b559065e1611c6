* sw_bulk: two bulk flips through the switch row and its drivers
* ============================================================================
* sw_bulk.sp  bulk flips of switches, C_T and drivers
* ============================================================================
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/sshc_bridge.spice
.include ../build/xschem/sshc_sw.spice
.include ../build/xschem/sshc_ctbank.spice
.include ../build/xschem/sshc_drv.spice
.include ../build/xschem/sshc_bootdrv.spice
.include ../build/xschem/sshc_vbgen.spice
.param vdd = 3.0
.param t1 = 20u  t2 = 2520u  ph = 8u  gp = 0.5u  tr = 2n

* ---- piezo, bulk range ------------------------------------------------------
* I_P crosses zero at 20 us (falling) and 2520 us (rising)
ip    vn vp  dc 0 sin(0 17.7u 200 0 0 178.56)
cp    vp vn  4.7n
rp    vp vn  10meg

* ---- bridge into V_S --------------------------------------------------------
* SPASS stand-in: a pfet with its gate 0.5 V under V_S blocks reverse current, but
* near a bulk crossing it keeps about 0.25 V of drop where the regulated SPASS keeps
* 20 mV. Its gate is therefore grounded late in each conduction (slowly, so that VR is
* not kicked) and released 100 ns before the crossing.
xbrg  vp vn vr 0 sshc_bridge
xpass vs pg vr vs sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=100 nf=10
.param c1 = {t1 - 0.1u}  c2 = {t2 - 120u}  c3 = {t2 - 0.1u}  te = 20n
vpg   vs pgs pwl(0 {vdd} {c1} {vdd} {c1+te} 0.5 {c2} 0.5 {c2+10u} {vdd} {c3} {vdd} {c3+te} 0.5)
rpg   pgs pg 200
cwr   vr 0   100f
cs    vs 0   1u
rsup  vsrc vs 1k
vsup  vsrc 0 {vdd}

* ---- switches, bank and external C_T ----------------------------------------
xsw   vp vn cta ctx g1 g2 g3 g4 g5 gr 0 sshc_sw
xct   cta 0 sshc_ctbank
cext  ctx 0 470n

* ---- drivers ----------------------------------------------------------------
xd2   id2 g2 vs 0 sshc_drv
xd3   id3 g3 vs 0 sshc_drv
xd4   id4 g4 vs 0 sshc_drv
xb1   ib1 g1 cta vb vs 0 sshc_bootdrv
xb5   ib5 g5 cta vb vs 0 sshc_bootdrv
xbr   ibr gr cta vb vs 0 sshc_bootdrv
xv    vs vb ibias 0 sshc_vbgen
* bias block stand-in, 10 nA from V_S
ibs   vs ibias 10n

* ---- phase sources ----------------------------------------------------------
* bulk timing: SR one clock ahead, 8 us phases, 500 ns gaps, SR open after the
* last gap; V_PT > 0 flips at t1 (p, 0, n) and V_PT < 0 at t2 (n, 0, p)
.param a1 = {t1}             a2 = {t1 + ph + gp}  a3 = {t1 + 2*ph + 2*gp}
.param b1 = {t2}             b2 = {t2 + ph + gp}  b3 = {t2 + 2*ph + 2*gp}
.param s1 = {t1 - gp}        s2 = {t1 + 3*ph + 3*gp}
.param s3 = {t2 - gp}        s4 = {t2 + 3*ph + 3*gp}
vsp   sp 0 pwl(0 0 {a1} 0 {a1+tr} {vdd} {a1+ph} {vdd} {a1+ph+tr} 0
+                 {b3} 0 {b3+tr} {vdd} {b3+ph} {vdd} {b3+ph+tr} 0)
vsz   sz 0 pwl(0 0 {a2} 0 {a2+tr} {vdd} {a2+ph} {vdd} {a2+ph+tr} 0
+                 {b2} 0 {b2+tr} {vdd} {b2+ph} {vdd} {b2+ph+tr} 0)
vsn   sn 0 pwl(0 0 {a3} 0 {a3+tr} {vdd} {a3+ph} {vdd} {a3+ph+tr} 0
+                 {b1} 0 {b1+tr} {vdd} {b1+ph} {vdd} {b1+ph+tr} 0)
vsr   ss 0 pwl(0 0 {s1} 0 {s1+tr} {vdd} {s2} {vdd} {s2+tr} 0
+                 {s3} 0 {s3+tr} {vdd} {s4} {vdd} {s4+tr} 0)
rp1   sp ib1 200
rp2   sp id2 200
rz3   sz id3 200
rn4   sn id4 200
rn5   sn ib5 200
rsr   ss ibr 200

* conducting start, C_T near its bulk steady state
.param vct = {0.4975 * vdd}
.ic v(vp)={vdd + 0.05} v(vn)=0 v(cta)={vct} v(ctx)={vct}

.save v(vp) v(vn) v(vr) v(cta) v(ctx) v(vs) v(vb) v(g1) v(g2) v(g3) v(g4) v(g5) v(gr)
.save v(ibias) v(id2) v(id3) v(id4) v(ib1) v(ib5) v(ibr)
.save v(xd2.inb) v(xd3.inb) v(xd4.inb) v(xv.k) v(xv.n1) v(xv.ng) v(xv.z)
.save v(xb1.bb) v(xb1.bt) v(xb1.dly) v(xb1.gi) v(xb1.inb) v(xb1.offd) v(xb1.on) v(xb1.x)
.save v(xb5.bb) v(xb5.bt) v(xb5.dly) v(xb5.gi) v(xb5.inb) v(xb5.offd) v(xb5.on) v(xb5.x)
.save v(xbr.bb) v(xbr.bt) v(xbr.dly) v(xbr.gi) v(xbr.inb) v(xbr.offd) v(xbr.on) v(xbr.x)

.control
set num_threads=1
tran 5n 2562u 0 100n

* ---- table for the flip-efficiency measurement -------------------------------
set wr_singlescale
set wr_vecnames
wrdata sw_bulk.txt v(vp) v(vn) v(cta) v(g1) v(g2) v(g3) v(g4) v(g5) v(vs)

* ---- terminal undershoot -----------------------------------------------------
let vn_min_v = vecmin(v(vn))
let vp_min_v = vecmin(v(vp))
echo vn_min_v = $&vn_min_v
echo vp_min_v = $&vp_min_v
let cta_max_v = vecmax(v(cta))
echo cta_max_v = $&cta_max_v

* ---- gate stress -------------------------------------------------------------
* largest gate-to-ground or gate-to-terminal voltage of every switch and driver device
let vp = v(vp)
let vn = v(vn)
let vr = v(vr)
let vs = v(vs)
let vb = v(vb)
let cta = v(cta)
let ctx = v(ctx)
let g1 = v(g1)
let g2 = v(g2)
let g3 = v(g3)
let g4 = v(g4)
let g5 = v(g5)
let gr = v(gr)
let gate_max_v = 0
foreach d g1 g1-vp g1-cta g2 g2-vn g3 g3-vp g3-vn g4 g4-vp g5 g5-vn g5-cta gr gr-cta gr-ctx vp-vn vp vn vr-vn vr-vp
  let s = vecmax(abs($d))
  let gate_max_v = gate_max_v + (s - gate_max_v) * (s gt gate_max_v)
end

foreach k 2 3 4
  let d_in = v(id{$k})
  let d_inb = v(xd{$k}.inb)
  let d_out = v(g{$k})
  foreach d d_in d_in-vs d_in-d_inb d_inb d_inb-vs d_inb-d_out
    let s = vecmax(abs($d))
    let gate_max_v = gate_max_v + (s - gate_max_v) * (s gt gate_max_v)
  end
end

foreach k 1 5 r
  let b_in = v(ib{$k})
  let b_out = v(g{$k})
  let b_inb = v(xb{$k}.inb)
  let b_dly = v(xb{$k}.dly)
  let b_offd = v(xb{$k}.offd)
  let b_on = v(xb{$k}.on)
  let b_gi = v(xb{$k}.gi)
  let b_x = v(xb{$k}.x)
  let b_bt = v(xb{$k}.bt)
  let b_bb = v(xb{$k}.bb)
  foreach d b_in b_in-vs b_in-b_inb b_inb b_inb-vs b_inb-b_on b_inb-b_dly b_inb-b_out b_inb-b_gi b_dly b_dly-vs b_dly-b_offd b_offd b_offd-b_bb b_gi b_gi-vb b_gi-b_bt b_gi-b_x b_gi-b_bb b_gi-cta b_x b_x-b_out b_x-b_bt b_on b_on-b_x b_on-b_bb
    let s = vecmax(abs($d))
    let gate_max_v = gate_max_v + (s - gate_max_v) * (s gt gate_max_v)
  end
end

let v_ibias = v(ibias)
let v_k = v(xv.k)
let v_n1 = v(xv.n1)
let v_ng = v(xv.ng)
let v_z = v(xv.z)
foreach d v_ibias v_ibias-v_ng v_ng v_ng-vb v_ng-vs v_ng-v_z v_n1 v_n1-vb v_n1-v_k v_k v_k-v_z v_z v_z-vs
  let s = vecmax(abs($d))
  let gate_max_v = gate_max_v + (s - gate_max_v) * (s gt gate_max_v)
end
echo gate_max_v = $&gate_max_v
.endc
.end
