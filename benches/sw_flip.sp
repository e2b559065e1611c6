* sw_flip: ten MEMS flips through the switch row and its drivers
* ============================================================================
* sw_flip.sp  MEMS flips of switches, C_T bank and drivers
* ============================================================================
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/sshc_bridge.spice
.include ../build/xschem/sshc_sw.spice
.include ../build/xschem/sshc_ctbank.spice
.include ../build/xschem/sshc_drv.spice
.include ../build/xschem/sshc_bootdrv.spice
.include ../build/xschem/sshc_vbgen.spice
.param vdd = 3.0

* ---- piezo, MEMS range ------------------------------------------------------
* I_P peaks at t = 0, so the zero crossings fall at 25 us + k * 50 us
ip    vn vp  dc 18.8u sin(0 18.8u 10k 0 0 90)
cp    vp vn  100p
rp    vp vn  10meg

* ---- bridge into V_S --------------------------------------------------------
* SPASS is not part of this block. A pfet with its gate 0.5 V under V_S stands in:
* it blocks reverse current, which a resistor would not (C_S would flow back into the
* piezo through the bridge during the flip), and it drops less than a diode would,
* which keeps CTA near the levels that the regulated SPASS gives
xbrg  vp vn vr 0 sshc_bridge
xpass vs pg vr vs sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=100 nf=10
vpg   vs pg 0.5
cwr   vr 0   100f
cs    vs 0   1u
rsup  vsrc vs 1k
vsup  vsrc 0 {vdd}

* ---- switches, bank and external C_T ----------------------------------------
xsw   vp vn cta ctx g1 g2 g3 g4 g5 gsr 0 sshc_sw
xct   cta 0 sshc_ctbank
cext  ctx 0 470n

* ---- drivers ----------------------------------------------------------------
* the drivers take VS through vmeas, the boost supply and its bias through vmeasb
vmeas  vs vsd 0
vmeasb vs vsb 0
xd2   inp2 g2 vsd 0 sshc_drv
xd3   in0  g3 vsd 0 sshc_drv
xd4   inn4 g4 vsd 0 sshc_drv
xb1   inp1 g1 cta vb vsd 0 sshc_bootdrv
xb5   inn5 g5 cta vb vsd 0 sshc_bootdrv
xbr   insr gsr cta vb vsd 0 sshc_bootdrv
xv    vsb vb ib 0 sshc_vbgen
* bias block stand-in, 10 nA from V_S
ib    vsb ib 10n

* ---- phase sources ------------------------------------------------------------
* each phase is a pair of pulse trains in series, one for each polarity of V_PT;
* POL = 1 flips at 25, 125, ... us and POL = 0 flips at 75, 175, ... us
.param tr = 2n  tw = 496n
vp1   sp1 0   pulse(0 {vdd} 25u {tr} {tr} {tw} 100u)
vp0   sp  sp1 pulse(0 {vdd} 77u {tr} {tr} {tw} 100u)
vz1   sz  0   pulse(0 {vdd} 26u {tr} {tr} {tw} 50u)
vn1   sn1 0   pulse(0 {vdd} 27u {tr} {tr} {tw} 100u)
vn0   sn  sn1 pulse(0 {vdd} 75u {tr} {tr} {tw} 100u)
vsr   ssr 0   0
rp1   sp  inp1 200
rp2   sp  inp2 200
rz    sz  in0  200
rn4   sn  inn4 200
rn5   sn  inn5 200
rsr   ssr insr 200

.save v(vp) v(vn) v(cta) v(ctx) v(g1) v(g2) v(g3) v(g4) v(g5) v(gsr) v(vs) v(vb) i(vmeas) i(vmeasb)
.save v(ib) v(in0) v(inn4) v(inn5) v(inp1) v(inp2) v(insr)
.save v(xb1.bb) v(xb1.bt) v(xb1.dly) v(xb1.gi) v(xb1.inb) v(xb1.offd) v(xb1.on) v(xb1.x)
.save v(xb5.bb) v(xb5.bt) v(xb5.dly) v(xb5.gi) v(xb5.inb) v(xb5.offd) v(xb5.on) v(xb5.x)
.save v(xbr.bb) v(xbr.bt) v(xbr.dly) v(xbr.gi) v(xbr.inb) v(xbr.offd) v(xbr.on) v(xbr.x)
.save v(xd2.inb) v(xd3.inb) v(xd4.inb) v(xv.k) v(xv.n1) v(xv.ng) v(xv.z)

.control
set num_threads=1
tran 5n 490u 0 50n

* ---- table for the flip-efficiency measurement -------------------------------
set wr_singlescale
set wr_vecnames
wrdata sw_flip.txt v(vp) v(vn) v(cta) v(g1) v(g2) v(g3) v(g4) v(g5) v(vs)

* ---- driver and boost supply current between flips ---------------------------
* a failed meas keeps the old value, so both start far out of range
let ivs = 1
let ivb = 1
let vbq = -1
meas tran ivs avg i(vmeas) from=50u to=74u
meas tran ivb avg i(vmeasb) from=50u to=74u
meas tran vbq find v(vb) at=74u
let ivs_na = ivs * 1e9
let ivb_na = ivb * 1e9
echo ivs_na = $&ivs_na
echo ivb_na = $&ivb_na
echo vb_v = $&vbq

* ---- channel skew, plain against boosted driver, first flip ------------------
* each gate is timed where it crosses 10 % of V_S to ground
let vsm = 0
meas tran vsm find v(vs) at=24u
let vth = 0.1 * vsm
let t1r = 1
let t2r = 0
let t1f = 1
let t2f = 0
let t5r = 1
let t4r = 0
let t5f = 1
let t4f = 0
meas tran t1r when v(g1)=$&vth rise=1
meas tran t2r when v(g2)=$&vth rise=1
meas tran t1f when v(g1)=$&vth fall=1
meas tran t2f when v(g2)=$&vth fall=1
meas tran t5r when v(g5)=$&vth rise=1
meas tran t4r when v(g4)=$&vth rise=1
meas tran t5f when v(g5)=$&vth fall=1
meas tran t4f when v(g4)=$&vth fall=1
define mx(a, b) (a + b + abs(a - b)) / 2
let skew = mx(mx(abs(t1r - t2r), abs(t1f - t2f)), mx(abs(t5r - t4r), abs(t5f - t4f)))
let skew_ns = skew * 1e9
echo skew_ns = $&skew_ns

* ---- gate stress -------------------------------------------------------------
* largest gate-to-ground or gate-to-terminal voltage of every device
let gm_sw = 0
let gm_drv = 0
let gm_sw = mx(gm_sw, vecmax(abs(v(g1) - v(vp))))
let gm_sw = mx(gm_sw, vecmax(abs(v(cta) - v(g1))))
let gm_sw = mx(gm_sw, vecmax(abs(0 - v(g1))))
let gm_sw = mx(gm_sw, vecmax(abs(v(g2) - v(vn))))
let gm_sw = mx(gm_sw, vecmax(abs(0 - v(g2))))
let gm_sw = mx(gm_sw, vecmax(abs(v(g3) - v(vp))))
let gm_sw = mx(gm_sw, vecmax(abs(v(g3) - v(vn))))
let gm_sw = mx(gm_sw, vecmax(abs(0 - v(g3))))
let gm_sw = mx(gm_sw, vecmax(abs(v(g4) - v(vp))))
let gm_sw = mx(gm_sw, vecmax(abs(0 - v(g4))))
let gm_sw = mx(gm_sw, vecmax(abs(v(g5) - v(vn))))
let gm_sw = mx(gm_sw, vecmax(abs(v(cta) - v(g5))))
let gm_sw = mx(gm_sw, vecmax(abs(0 - v(g5))))
let gm_sw = mx(gm_sw, vecmax(abs(v(ctx) - v(gsr))))
let gm_sw = mx(gm_sw, vecmax(abs(v(cta) - v(gsr))))
let gm_sw = mx(gm_sw, vecmax(abs(0 - v(gsr))))

let gm_drv = mx(gm_drv, vecmax(abs(v(inp2) - v(xd2.inb))))
let gm_drv = mx(gm_drv, vecmax(abs(v(inp2) - v(vs))))
let gm_drv = mx(gm_drv, vecmax(abs(0 - v(inp2))))
let gm_drv = mx(gm_drv, vecmax(abs(v(g2) - v(xd2.inb))))
let gm_drv = mx(gm_drv, vecmax(abs(v(vs) - v(xd2.inb))))
let gm_drv = mx(gm_drv, vecmax(abs(0 - v(xd2.inb))))
let gm_drv = mx(gm_drv, vecmax(abs(v(in0) - v(xd3.inb))))
let gm_drv = mx(gm_drv, vecmax(abs(v(in0) - v(vs))))
let gm_drv = mx(gm_drv, vecmax(abs(0 - v(in0))))
let gm_drv = mx(gm_drv, vecmax(abs(v(g3) - v(xd3.inb))))
let gm_drv = mx(gm_drv, vecmax(abs(v(vs) - v(xd3.inb))))
let gm_drv = mx(gm_drv, vecmax(abs(0 - v(xd3.inb))))
let gm_drv = mx(gm_drv, vecmax(abs(v(inn4) - v(xd4.inb))))
let gm_drv = mx(gm_drv, vecmax(abs(v(inn4) - v(vs))))
let gm_drv = mx(gm_drv, vecmax(abs(0 - v(inn4))))
let gm_drv = mx(gm_drv, vecmax(abs(v(g4) - v(xd4.inb))))
let gm_drv = mx(gm_drv, vecmax(abs(v(vs) - v(xd4.inb))))
let gm_drv = mx(gm_drv, vecmax(abs(0 - v(xd4.inb))))
let gm_drv = mx(gm_drv, vecmax(abs(v(inp1) - v(xb1.inb))))
let gm_drv = mx(gm_drv, vecmax(abs(v(inp1) - v(vs))))
let gm_drv = mx(gm_drv, vecmax(abs(0 - v(inp1))))
let gm_drv = mx(gm_drv, vecmax(abs(v(xb1.inb) - v(xb1.on))))
let gm_drv = mx(gm_drv, vecmax(abs(v(vs) - v(xb1.inb))))
let gm_drv = mx(gm_drv, vecmax(abs(0 - v(xb1.inb))))
let gm_drv = mx(gm_drv, vecmax(abs(v(xb1.dly) - v(xb1.inb))))
let gm_drv = mx(gm_drv, vecmax(abs(v(xb1.dly) - v(xb1.offd))))
let gm_drv = mx(gm_drv, vecmax(abs(v(vs) - v(xb1.dly))))
let gm_drv = mx(gm_drv, vecmax(abs(0 - v(xb1.dly))))
let gm_drv = mx(gm_drv, vecmax(abs(v(g1) - v(xb1.inb))))
let gm_drv = mx(gm_drv, vecmax(abs(v(xb1.gi) - v(xb1.inb))))
let gm_drv = mx(gm_drv, vecmax(abs(v(xb1.bb) - v(xb1.offd))))
let gm_drv = mx(gm_drv, vecmax(abs(0 - v(xb1.offd))))
let gm_drv = mx(gm_drv, vecmax(abs(v(vb) - v(xb1.gi))))
let gm_drv = mx(gm_drv, vecmax(abs(v(xb1.bt) - v(xb1.gi))))
let gm_drv = mx(gm_drv, vecmax(abs(0 - v(xb1.gi))))
let gm_drv = mx(gm_drv, vecmax(abs(v(g1) - v(xb1.x))))
let gm_drv = mx(gm_drv, vecmax(abs(v(xb1.bt) - v(xb1.x))))
let gm_drv = mx(gm_drv, vecmax(abs(0 - v(xb1.x))))
let gm_drv = mx(gm_drv, vecmax(abs(v(xb1.gi) - v(xb1.x))))
let gm_drv = mx(gm_drv, vecmax(abs(v(xb1.on) - v(xb1.x))))
let gm_drv = mx(gm_drv, vecmax(abs(v(xb1.bb) - v(xb1.on))))
let gm_drv = mx(gm_drv, vecmax(abs(0 - v(xb1.on))))
let gm_drv = mx(gm_drv, vecmax(abs(v(xb1.bb) - v(xb1.gi))))
let gm_drv = mx(gm_drv, vecmax(abs(v(cta) - v(xb1.gi))))
let gm_drv = mx(gm_drv, vecmax(abs(v(inn5) - v(xb5.inb))))
let gm_drv = mx(gm_drv, vecmax(abs(v(inn5) - v(vs))))
let gm_drv = mx(gm_drv, vecmax(abs(0 - v(inn5))))
let gm_drv = mx(gm_drv, vecmax(abs(v(xb5.inb) - v(xb5.on))))
let gm_drv = mx(gm_drv, vecmax(abs(v(vs) - v(xb5.inb))))
let gm_drv = mx(gm_drv, vecmax(abs(0 - v(xb5.inb))))
let gm_drv = mx(gm_drv, vecmax(abs(v(xb5.dly) - v(xb5.inb))))
let gm_drv = mx(gm_drv, vecmax(abs(v(xb5.dly) - v(xb5.offd))))
let gm_drv = mx(gm_drv, vecmax(abs(v(vs) - v(xb5.dly))))
let gm_drv = mx(gm_drv, vecmax(abs(0 - v(xb5.dly))))
let gm_drv = mx(gm_drv, vecmax(abs(v(g5) - v(xb5.inb))))
let gm_drv = mx(gm_drv, vecmax(abs(v(xb5.gi) - v(xb5.inb))))
let gm_drv = mx(gm_drv, vecmax(abs(v(xb5.bb) - v(xb5.offd))))
let gm_drv = mx(gm_drv, vecmax(abs(0 - v(xb5.offd))))
let gm_drv = mx(gm_drv, vecmax(abs(v(vb) - v(xb5.gi))))
let gm_drv = mx(gm_drv, vecmax(abs(v(xb5.bt) - v(xb5.gi))))
let gm_drv = mx(gm_drv, vecmax(abs(0 - v(xb5.gi))))
let gm_drv = mx(gm_drv, vecmax(abs(v(g5) - v(xb5.x))))
let gm_drv = mx(gm_drv, vecmax(abs(v(xb5.bt) - v(xb5.x))))
let gm_drv = mx(gm_drv, vecmax(abs(0 - v(xb5.x))))
let gm_drv = mx(gm_drv, vecmax(abs(v(xb5.gi) - v(xb5.x))))
let gm_drv = mx(gm_drv, vecmax(abs(v(xb5.on) - v(xb5.x))))
let gm_drv = mx(gm_drv, vecmax(abs(v(xb5.bb) - v(xb5.on))))
let gm_drv = mx(gm_drv, vecmax(abs(0 - v(xb5.on))))
let gm_drv = mx(gm_drv, vecmax(abs(v(xb5.bb) - v(xb5.gi))))
let gm_drv = mx(gm_drv, vecmax(abs(v(cta) - v(xb5.gi))))
let gm_drv = mx(gm_drv, vecmax(abs(v(insr) - v(xbr.inb))))
let gm_drv = mx(gm_drv, vecmax(abs(v(insr) - v(vs))))
let gm_drv = mx(gm_drv, vecmax(abs(0 - v(insr))))
let gm_drv = mx(gm_drv, vecmax(abs(v(xbr.inb) - v(xbr.on))))
let gm_drv = mx(gm_drv, vecmax(abs(v(vs) - v(xbr.inb))))
let gm_drv = mx(gm_drv, vecmax(abs(0 - v(xbr.inb))))
let gm_drv = mx(gm_drv, vecmax(abs(v(xbr.dly) - v(xbr.inb))))
let gm_drv = mx(gm_drv, vecmax(abs(v(xbr.dly) - v(xbr.offd))))
let gm_drv = mx(gm_drv, vecmax(abs(v(vs) - v(xbr.dly))))
let gm_drv = mx(gm_drv, vecmax(abs(0 - v(xbr.dly))))
let gm_drv = mx(gm_drv, vecmax(abs(v(gsr) - v(xbr.inb))))
let gm_drv = mx(gm_drv, vecmax(abs(v(xbr.gi) - v(xbr.inb))))
let gm_drv = mx(gm_drv, vecmax(abs(v(xbr.bb) - v(xbr.offd))))
let gm_drv = mx(gm_drv, vecmax(abs(0 - v(xbr.offd))))
let gm_drv = mx(gm_drv, vecmax(abs(v(vb) - v(xbr.gi))))
let gm_drv = mx(gm_drv, vecmax(abs(v(xbr.bt) - v(xbr.gi))))
let gm_drv = mx(gm_drv, vecmax(abs(0 - v(xbr.gi))))
let gm_drv = mx(gm_drv, vecmax(abs(v(gsr) - v(xbr.x))))
let gm_drv = mx(gm_drv, vecmax(abs(v(xbr.bt) - v(xbr.x))))
let gm_drv = mx(gm_drv, vecmax(abs(0 - v(xbr.x))))
let gm_drv = mx(gm_drv, vecmax(abs(v(xbr.gi) - v(xbr.x))))
let gm_drv = mx(gm_drv, vecmax(abs(v(xbr.on) - v(xbr.x))))
let gm_drv = mx(gm_drv, vecmax(abs(v(xbr.bb) - v(xbr.on))))
let gm_drv = mx(gm_drv, vecmax(abs(0 - v(xbr.on))))
let gm_drv = mx(gm_drv, vecmax(abs(v(xbr.bb) - v(xbr.gi))))
let gm_drv = mx(gm_drv, vecmax(abs(v(cta) - v(xbr.gi))))
let gm_drv = mx(gm_drv, vecmax(abs(0 - v(ib))))
let gm_drv = mx(gm_drv, vecmax(abs(v(ib) - v(xv.ng))))
let gm_drv = mx(gm_drv, vecmax(abs(v(vb) - v(xv.ng))))
let gm_drv = mx(gm_drv, vecmax(abs(v(vs) - v(xv.ng))))
let gm_drv = mx(gm_drv, vecmax(abs(0 - v(xv.ng))))
let gm_drv = mx(gm_drv, vecmax(abs(v(vb) - v(xv.n1))))
let gm_drv = mx(gm_drv, vecmax(abs(0 - v(xv.n1))))
let gm_drv = mx(gm_drv, vecmax(abs(v(xv.k) - v(xv.n1))))
let gm_drv = mx(gm_drv, vecmax(abs(0 - v(xv.k))))
let gm_drv = mx(gm_drv, vecmax(abs(v(xv.k) - v(xv.z))))
let gm_drv = mx(gm_drv, vecmax(abs(v(vs) - v(xv.z))))
let gm_drv = mx(gm_drv, vecmax(abs(0 - v(xv.z))))
let gm_drv = mx(gm_drv, vecmax(abs(v(xv.ng) - v(xv.z))))
let gate_max_v = mx(gm_sw, gm_drv)
echo gate_max_sw_v = $&gm_sw
echo gate_max_drv_v = $&gm_drv
echo gate_max_v = $&gate_max_v
let ctx_max_v = vecmax(abs(v(ctx)))
echo ctx_max_v = $&ctx_max_v
.endc
.end
