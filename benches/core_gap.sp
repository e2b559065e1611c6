Core gap: drawn switch core alone, both polarities and both ranges
* ============================================================================
* core_gap.sp   phase gap at the switch gates of the drawn core
* ============================================================================
.param vdd  = 3.0
.param vddl = 1.8

* ---- core and loads -------------------------------------------------------------------------
xcore vp vn cta ctx vs 0 vddl okh ibvb phi_p phi_0 phi_n sr flip fliph sshc_core

* Piezo-like loads with a DC level. CTX gets 10 nF in place of the 470 nF of the circuit
* to keep the run short; SR sees the same low source impedance either way.
cvp   vp 0 100p
cvn   vn 0 100p
rvp   vp vdc 1meg
rvn   vn vdc 1meg
vdc   vdc 0 {vdd/2}
cx    ctx 0 10n

* ---- rails and bias ---------------------------------------------------------------------------
vvs   vs_s 0 {vdd}
rvs   vs_s vs 10
cvs   vs 0 1n
vvl   vddl_s 0 {vddl}
rvl   vddl_s vddl 10
cvl   vddl 0 100p
vok   okh_s 0 {vdd}
rok   okh_s okh 1k
ib    vs ibvb 10n

* ---- phase inputs: 300 ohm sources, 1 ns edges, one 500 ns clock apart -----------------------
* MEMS P,0,N from 20 us and N,0,P from 26 us, bulk P,0,N from 32 us and N,0,P from 38 us.
* Bulk phases last one clock here instead of the sequencer's 16 (8 us), to keep the run
* short. SR and FLIP rise a clock before a bulk flip's first phase and fall after the gap
* that follows its last, as the sequencer drives them.
.param e = 1n
vpp  sp 0 pwl(0 0 20u 0 {20u+e} {vddl} 20.5u {vddl} {20.5u+e} 0 28u 0 {28u+e} {vddl} 28.5u {vddl} {28.5u+e} 0
+                32u 0 {32u+e} {vddl} 32.5u {vddl} {32.5u+e} 0 40u 0 {40u+e} {vddl} 40.5u {vddl} {40.5u+e} 0)
vp0  s0 0 pwl(0 0 21u 0 {21u+e} {vddl} 21.5u {vddl} {21.5u+e} 0 27u 0 {27u+e} {vddl} 27.5u {vddl} {27.5u+e} 0
+                33u 0 {33u+e} {vddl} 33.5u {vddl} {33.5u+e} 0 39u 0 {39u+e} {vddl} 39.5u {vddl} {39.5u+e} 0)
vpn  sn 0 pwl(0 0 22u 0 {22u+e} {vddl} 22.5u {vddl} {22.5u+e} 0 26u 0 {26u+e} {vddl} 26.5u {vddl} {26.5u+e} 0
+                34u 0 {34u+e} {vddl} 34.5u {vddl} {34.5u+e} 0 38u 0 {38u+e} {vddl} 38.5u {vddl} {38.5u+e} 0)
vsr  ss 0 pwl(0 0 31.5u 0 {31.5u+e} {vddl} 35u {vddl} {35u+e} 0 37.5u 0 {37.5u+e} {vddl} 41u {vddl} {41u+e} 0)
vfl  sf 0 pwl(0 0 19u 0 {19u+e} {vddl} 23u {vddl} {23u+e} 0 25u 0 {25u+e} {vddl} 29u {vddl} {29u+e} 0
+                31.5u 0 {31.5u+e} {vddl} 35u {vddl} {35u+e} 0 37.5u 0 {37.5u+e} {vddl} 41u {vddl} {41u+e} 0)
rpp  sp phi_p 300
rp0  s0 phi_0 300
rpn  sn phi_n 300
rsr  ss sr    300
rfl  sf flip  300

.ic v(cta)={vdd/3} v(ctx)={vdd/3} v(vp)={vdd/2} v(vn)={vdd/2}

.control
set num_threads=1
save v(vp) v(vn) v(cta) v(ctx) v(vs) v(xcore.g1) v(xcore.g2) v(xcore.g3) v(xcore.g4) v(xcore.g5) v(xcore.gsr)
tran 2n 44u 0 20n

* gate drive of each switch, to the lower of its channel terminals
let lo1  = (v(vp) + v(cta) - abs(v(vp) - v(cta))) / 2
let lo3  = (v(vp) + v(vn) - abs(v(vp) - v(vn))) / 2
let lo5  = (v(vn) + v(cta) - abs(v(vn) - v(cta))) / 2
let losr = (v(ctx) + v(cta) - abs(v(ctx) - v(cta))) / 2
let on1  = v(xcore.g1) - lo1
let on2  = v(xcore.g2)
let on3  = v(xcore.g3) - lo3
let on4  = v(xcore.g4)
let on5  = v(xcore.g5) - lo5
let onsr = v(xcore.gsr) - losr
let vth  = 0.1 * v(vs)[length(time) - 1]

* edges of each transition; every meas starts at -1, so a missing edge fails the bench
let worst = 1e3
let f1 = -1
meas tran f1 when on1=$&vth fall=1 from=20.4u to=21.5u
let f2 = -1
meas tran f2 when on2=$&vth fall=1 from=20.4u to=21.5u
let r3 = -1
meas tran r3 when on3=$&vth rise=1 from=20.9u to=21.5u
let g = r3 - (f1 + f2 + abs(f1 - f2))/2
if f1 gt 0 and f2 gt 0 and r3 gt 0
  let worst = (worst + g - abs(worst - g))/2
else
  let worst = -1
end
let f4 = -1
meas tran f4 when on3=$&vth fall=1 from=21.4u to=22.5u
let r5 = -1
meas tran r5 when on4=$&vth rise=1 from=21.9u to=22.5u
let r6 = -1
meas tran r6 when on5=$&vth rise=1 from=21.9u to=22.5u
let g = (r5 + r6 - abs(r5 - r6))/2 - f4
if f4 gt 0 and r5 gt 0 and r6 gt 0
  let worst = (worst + g - abs(worst - g))/2
else
  let worst = -1
end
let f7 = -1
meas tran f7 when on4=$&vth fall=1 from=26.4u to=27.5u
let f8 = -1
meas tran f8 when on5=$&vth fall=1 from=26.4u to=27.5u
let r9 = -1
meas tran r9 when on3=$&vth rise=1 from=26.9u to=27.5u
let g = r9 - (f7 + f8 + abs(f7 - f8))/2
if f7 gt 0 and f8 gt 0 and r9 gt 0
  let worst = (worst + g - abs(worst - g))/2
else
  let worst = -1
end
let f10 = -1
meas tran f10 when on3=$&vth fall=1 from=27.4u to=28.5u
let r11 = -1
meas tran r11 when on1=$&vth rise=1 from=27.9u to=28.5u
let r12 = -1
meas tran r12 when on2=$&vth rise=1 from=27.9u to=28.5u
let g = (r11 + r12 - abs(r11 - r12))/2 - f10
if f10 gt 0 and r11 gt 0 and r12 gt 0
  let worst = (worst + g - abs(worst - g))/2
else
  let worst = -1
end
let f13 = -1
meas tran f13 when on1=$&vth fall=1 from=32.4u to=33.5u
let f14 = -1
meas tran f14 when on2=$&vth fall=1 from=32.4u to=33.5u
let r15 = -1
meas tran r15 when on3=$&vth rise=1 from=32.9u to=33.5u
let g = r15 - (f13 + f14 + abs(f13 - f14))/2
if f13 gt 0 and f14 gt 0 and r15 gt 0
  let worst = (worst + g - abs(worst - g))/2
else
  let worst = -1
end
let f16 = -1
meas tran f16 when on3=$&vth fall=1 from=33.4u to=34.5u
let r17 = -1
meas tran r17 when on4=$&vth rise=1 from=33.9u to=34.5u
let r18 = -1
meas tran r18 when on5=$&vth rise=1 from=33.9u to=34.5u
let g = (r17 + r18 - abs(r17 - r18))/2 - f16
if f16 gt 0 and r17 gt 0 and r18 gt 0
  let worst = (worst + g - abs(worst - g))/2
else
  let worst = -1
end
let f19 = -1
meas tran f19 when on4=$&vth fall=1 from=38.4u to=39.5u
let f20 = -1
meas tran f20 when on5=$&vth fall=1 from=38.4u to=39.5u
let r21 = -1
meas tran r21 when on3=$&vth rise=1 from=38.9u to=39.5u
let g = r21 - (f19 + f20 + abs(f19 - f20))/2
if f19 gt 0 and f20 gt 0 and r21 gt 0
  let worst = (worst + g - abs(worst - g))/2
else
  let worst = -1
end
let f22 = -1
meas tran f22 when on3=$&vth fall=1 from=39.4u to=40.5u
let r23 = -1
meas tran r23 when on1=$&vth rise=1 from=39.9u to=40.5u
let r24 = -1
meas tran r24 when on2=$&vth rise=1 from=39.9u to=40.5u
let g = (r23 + r24 - abs(r23 - r24))/2 - f22
if f22 gt 0 and r23 gt 0 and r24 gt 0
  let worst = (worst + g - abs(worst - g))/2
else
  let worst = -1
end
* SR on before each bulk flip and off after its last gap
let s1 = -1
let s2 = -1
let s3 = -1
let s4 = -1
meas tran s1 when onsr=$&vth rise=1 from=31.4u to=32u
meas tran s2 when onsr=$&vth fall=1 from=34.9u to=36u
meas tran s3 when onsr=$&vth rise=1 from=37.4u to=38u
meas tran s4 when onsr=$&vth fall=1 from=40.9u to=42u
if s1 lt 0 or s2 lt 0 or s3 lt 0 or s4 lt 0
  let worst = -1
end
let min_gap_ns = worst * 1e9
echo min_gap_ns = $&min_gap_ns
.endc
.end
