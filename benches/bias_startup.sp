Bias start-up: nA reference from the zero state
* ============================================================================
* bias_startup.sp   bias with its loads: ramps and a static supply
* ============================================================================
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/sshc_bias.spice
.include ../build/xschem/sshc_zc.spice
.include ../build/xschem/sshc_pol.spice
.param vdd = 3.0

* Gear integration: with trapezoidal steps the nA branch currents ring from one
* time point to the next at ss, 0 C, which reads as a 1 ms settling time.
.option method=gear

* ---- bias and its consumers ----------------------------------------------------
* The ZC and POL are the real loads, idle. The VDDL-good detector, boost supply
* and restart timer are stood in for by the NMOS diodes at their inputs.
.subckt biascase sup ibok okd
rsup  sup vs 1k
csup  vs 0 1n
xbias vs 0 ibzc ibpol ibok ibvb ibrt sshc_bias
xzc   vs vs vs spg cond 0 ibzc 0 sshc_zc
cspg  spg 0 50f
ccond cond 0 5f
xpol  vs 0 vs polh ibpol 0 sshc_pol
cpolh polh 0 5f
xmok  okd okd 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 nf=1
xmvb  ibvb ibvb 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 nf=1
xmrt  ibrt ibrt 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 nf=1
.ends

* ---- supplies: 1 ms ramp, 20 ms ramp, static from the zero state ------------------
* The fourth case holds V_S at 1.3 V from the zero state: the lowest supply at
* which the reference must be alive.
vfast fast 0 pwl(0 0 1m {vdd})
vslow slow 0 pwl(0 0 20m {vdd})
vstat stat 0 {vdd}
vlow  low  0 1.3
xfast fast okfast okfastd biascase
xslow slow okslow okslowd biascase
xstat stat okstat okstatd biascase
xlow  low  oklow  oklowd  biascase
vokfast okfast okfastd 0
vokslow okslow okslowd 0
vokstat okstat okstatd 0
voklow  oklow  oklowd  0

.save i(vokfast) i(vokslow) i(vokstat) i(voklow)

.control
set num_threads=1
tran 1u 21m 0 2u uic

let ifast = i(vokfast)
let islow = i(vokslow)
let istat = i(vokstat)
let last = length(time) - 1

* settling: last time outside 10 % of the final current, after V_S arrives
let ffast = ifast[last]
let fslow = islow[last]
let fstat = istat[last]
let bfast = abs(ifast - ffast) gt 0.1*abs(ffast)
let bslow = abs(islow - fslow) gt 0.1*abs(fslow)
let bstat = abs(istat - fstat) gt 0.1*abs(fstat)
let sfast = vecmax(time*bfast) - 1m
let sslow = vecmax(time*bslow) - 20m
let sstat = vecmax(time*bstat)
if sfast lt 0
  let sfast = 0
end
if sslow lt 0
  let sslow = 0
end

let ibias_fast_na = 1e9*ffast
let ibias_slow_na = 1e9*fslow
let ibias_static_na = 1e9*fstat
let ibias_1v3_na = 1e9*i(voklow)[last]
let t_settle_fast_us = 1e6*sfast
let t_settle_slow_us = 1e6*sslow
let t_settle_static_us = 1e6*sstat
echo ibias_fast_na = $&ibias_fast_na
echo ibias_slow_na = $&ibias_slow_na
echo ibias_static_na = $&ibias_static_na
echo ibias_1v3_na = $&ibias_1v3_na
echo t_settle_fast_us = $&t_settle_fast_us
echo t_settle_slow_us = $&t_settle_slow_us
echo t_settle_static_us = $&t_settle_static_us

let ibias_na = ibias_fast_na
if ibias_slow_na lt ibias_na
  let ibias_na = ibias_slow_na
end
if ibias_static_na lt ibias_na
  let ibias_na = ibias_static_na
end
let t_settle_us = t_settle_fast_us
if t_settle_slow_us gt t_settle_us
  let t_settle_us = t_settle_slow_us
end
if t_settle_static_us gt t_settle_us
  let t_settle_us = t_settle_static_us
end
echo ibias_na = $&ibias_na
echo t_settle_us = $&t_settle_us
.endc
.end
