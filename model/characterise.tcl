# ============================================================================
# characterise.tcl   block simulations that give the model its parameters
# ============================================================================
namespace eval characterise {
    variable levels  8         ;# source-voltage points of each on-resistance table
    variable dv      0.01      ;# drive across a closed switch, V
    variable hold_us 0.5       ;# time at each level
}

proc characterise::fail {message} {
    throw {CHARACTERISE} $message
}

# ---- decks and runs ---------------------------------------------------------
# Writes NAME.sp in the run folder: the title, the corner's header and the cells' netlist, then
# the body. Runs ngspice on it and returns its 'name = value' lines as a dict.
proc characterise::simulate {dir name title body} {
    global env
    foreach key {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($key)] || ![file readable $env($key)]} {
            fail "$key is not set or not readable: run under signoff"
        }
    }
    set deck [file join $dir $name.sp]
    set channel [open $deck w]
    puts $channel $title
    puts $channel ".include $env(SIGNOFF_HEADER)"
    puts $channel ".include $env(SIGNOFF_NETLIST)"
    puts $channel $body
    puts $channel ".end"
    close $channel

    set log [file join $dir $name.log]
    if {[catch {exec ngspice -b $deck >$log 2>@1} message]} {
        fail "ngspice failed on $deck: $message (see $log)"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {[regexp -line {^.*(?:[Ee]rror|[Ff]atal|simulation\(s\) aborted|measure.*failed).*$} $text line]} {
        fail "$name: $line (see $log)"
    }
    set figures [dict create]
    # An integral's line goes on with its window (from= ... to= ...).
    foreach {- key value} [regexp -all -line -inline {^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)(?:\s+from=.*)?\s*$} $text] {
        if {![string is double -strict $value]} { fail "$name: $key = $value is not a number" }
        dict set figures $key $value
    }
    return $figures
}

proc characterise::need {figures keys name} {
    foreach key $keys {
        if {![dict exists $figures $key]} { fail "$name printed no $key" }
    }
}

# Piecewise-linear source: {t0 v0 t1 v1 ...} for a list of {time_us volts} holds, with 20 ns
# edges between them.
proc characterise::pwl {holds} {
    set points {}
    set last ""
    foreach {time value} $holds {
        if {$last ne ""} {
            lappend points [format "%.4fu %.6f" [expr {$time - 0.02}] $last]
        }
        lappend points [format "%.4fu %.6f" $time $value]
        set last $value
    }
    return "pwl([join $points { }])"
}

# The drawn core on its supplies and bias, PHI_P, PHI_0, PHI_N and SR on the pins named in
# PHASES (a phase input can be 0), each driven from VDDL levels through 50 ohm by GATE's holds.
# LINES go between the core and the phase sources, where a deck wants them in that order.
proc characterise::core_rig {phases gate {lines ""}} {
    set body "
* ---- supplies and bias --------------------------------------------------------------
vsup  vs   0 \{vdd\}
vlog  vddl 0 \{vddl\}
vokh  okh  0 \{vdd\}
ibias vs ibvb 10n

* ---- core and its inputs --------------------------------------------------------------
xcore vp vn cta ctx vs 0 vddl okh ibvb [join $phases] 0 flh sshc_core
cflh  flh 0 5f
$lines"
    dict for {name holds} $gate {
        append body "v$name ${name}_s 0 [pwl $holds]\nr$name ${name}_s $name 50\n"
    }
    return $body
}

# ---- switches ---------------------------------------------------------------
# The drawn core with every switch driven by its own driver. Each phase holds its switches on
# while the source voltage steps from 0 to V_S, with dv across each closed switch.
#   P (1-5 us, SR from 0.5 us): S1 VP-CTA, S2 VN-GND, SR CTA-CTX
#   0 (6-10 us):                S3 VP-VN
#   N (11-15 us, SR from 10.5): S5 VN-CTA, S4 VP-GND, SR
proc characterise::switches {dir vdd vddl} {
    variable levels
    variable dv
    variable hold_us
    set step [expr {$vdd / ($levels - 1)}]
    set starts {p 1.0 0 6.0 n 11.0}
    set mid [expr {$vdd / 3.0}]

    # terminal voltages in each phase
    set cta {0 0}
    set vp  {0 0}
    set vn  {0 0}
    set ctx {0 0}
    foreach {phase start} $starts {
        for {set k 0} {$k < $levels} {incr k} {
            set t [expr {$start + $k * $hold_us}]
            set v [expr {$k * $step}]
            switch $phase {
                p { lappend cta $t $v; lappend vp $t [expr {$v + $dv}]; lappend vn $t $dv
                    lappend ctx $t [expr {$v + $dv}] }
                0 { lappend cta $t $mid; lappend vp $t [expr {$v + $dv}]; lappend vn $t $v
                    lappend ctx $t $mid }
                n { lappend cta $t $v; lappend vp $t $dv; lappend vn $t [expr {$v + $dv}]
                    lappend ctx $t [expr {$v + $dv}] }
            }
        }
        set off [expr {$start + $levels * $hold_us}]
        foreach name {cta vp vn ctx} { lappend $name [expr {$off + 0.3}] $mid }
    }

    # phase inputs, VDDL levels
    set gate [dict create \
        php [list 0 0 1.0 $vddl 5.0 0] \
        ph0 [list 0 0 6.0 $vddl 10.0 0] \
        phn [list 0 0 11.0 $vddl 15.0 0] \
        psr [list 0 0 0.5 $vddl 5.0 0 10.5 $vddl 15.0 0]]

    set body [core_rig {php ph0 phn psr} $gate]
    foreach name {cta vp vn ctx} {
        append body "vt$name $name 0 [pwl [set $name]]\n"
    }

    append body "
.option reltol=1e-4
.control
set num_threads=1
tran 2n 15.5u 0 20n
"
    foreach {phase start} $starts {
        for {set k 0} {$k < $levels} {incr k} {
            set t [format "%.4fu" [expr {$start + ($k + 1) * $hold_us - 0.03}]]
            foreach source {vp vn ctx} {
                append body "meas tran i_${phase}_${source}_$k find i(vt$source) at=$t\n"
            }
        }
    }
    append body ".endc\n"

    set figures [simulate $dir char_switch "Characterisation: on-resistance of the core's switches" $body]
    set table [dict create]
    for {set k 0} {$k < $levels} {incr k} {
        foreach {phase source} {p vp p vn p ctx 0 vp 0 vn n vp n vn n ctx} {
            need $figures [list i_${phase}_${source}_$k] char_switch
        }
        set current [lmap key {p_vp p_vn p_ctx 0_vp 0_vn n_vp n_vn n_ctx} {
            expr {abs([dict get $figures i_${key}_$k])}
        }]
        lassign $current s1 s2 sr_p s3p s3n s4 s5 sr_n
        foreach {name amps} [list s1 $s1 s2 $s2 s4 $s4 s5 $s5 sr [expr {($sr_p + $sr_n) / 2}] \
                                 s3 [expr {($s3p + $s3n) / 2}]] {
            # S3's plain gate drive leaves it open once its source nears V_S - Vth. An open or
            # weak switch is kept as measured, floored at 1 pA, so that the model shows it.
            dict set table $name.ron.$k [expr {$dv / max($amps, 1e-12)}]
        }
    }

    # S2 and S4 ground a terminal, so their source is ground: the first point serves.
    set params [dict create ron_vstep $step]
    foreach name {s1 s3 s5 sr} {
        for {set k 0} {$k < $levels} {incr k} {
            dict set params $name.ron.$k [dict get $table $name.ron.$k]
        }
    }
    dict set params s2.ron [dict get $table s2.ron.0]
    dict set params s4.ron [dict get $table s4.ron.0]
    return $params
}

# ---- boosted drivers' charge -------------------------------------------------------
# Each boosted driver takes charge from CTA as it turns its switch on (its boost capacitor's
# lower plate and the gate are lifted from ground to CTA) and again as it turns it off. With
# every terminal at the same level, so that no switch carries current, each driver is pulsed in
# turn at each CTA level and the charge from the CTA source is integrated over each edge.
proc characterise::boost {dir vdd vddl} {
    variable levels
    set step [expr {$vdd / ($levels - 1)}]
    set period 6.0
    set level {0 0}
    set gate [dict create php {0 0} phn {0 0} psr {0 0}]
    set measures {}
    for {set k 0} {$k < $levels} {incr k} {
        set start [expr {1.0 + $k * $period}]
        lappend level [expr {$start - 0.5}] [expr {$k * $step}]
        foreach {name offset} {php 0.0 phn 2.0 psr 4.0} {
            set on [expr {$start + $offset}]
            set off [expr {$on + 1.0}]
            dict lappend gate $name $on $vddl $off 0
            foreach {edge at} [list on $on off $off] {
                append measures [format "meas tran q_%s_%s_%d integ i(vtcta) from=%.4fu to=%.4fu\n" \
                                     $name $edge $k [expr {$at - 0.01}] [expr {$at + 0.4}]]
            }
        }
    }

    set terminals ""
    foreach name {cta vp vn ctx} {
        append terminals "vt$name $name 0 [pwl $level]\n"
    }
    set body [core_rig {php 0 phn psr} $gate $terminals]
    append body "
.option reltol=1e-4
.control
set num_threads=1
tran 1n [expr {1.0 + $levels * $period}]u 0 5n
$measures.endc
"
    set figures [simulate $dir char_boost "Characterisation: charge of the boosted drivers from CTA" $body]
    set params [dict create]
    foreach {name switch} {php s1 phn s5 psr sr} {
        for {set k 0} {$k < $levels} {incr k} {
            foreach edge {on off} {
                need $figures [list q_${name}_${edge}_$k] char_boost
                # The source delivers the charge, so its current into the circuit is negative.
                dict set params $switch.q_$edge.$k [expr {-[dict get $figures q_${name}_${edge}_$k]}]
            }
        }
    }
    return $params
}

# ---- capacitances -------------------------------------------------------------
# Small-signal capacitance at 100 kHz with every switch open: VP with the bridge, SPASS off and
# the pad's wire load (the part that adds to C_P), and CTA with the bank, the switches' junctions
# and the boost capacitors that ride on it.
proc characterise::capacitances {dir} {
    set body {
vsup  vs   0 {vdd}
vlog  vddl 0 {vddl}
vokh  okh  0 {vdd}

* ---- VP node ----------------------------------------------------------------------------
iba   vs ibva 10n
xca   vpa 0 ctaa ctxa vs 0 vddl okh ibva 0 0 0 0 0 flha sshc_core
xbra  vpa 0 vra 0 sshc_bridge
xpa   vra vs vs vmaxa 0 sshc_pass
cwa   vpa 0 1p
cwra  vra 0 0.3p
vpa   vpa  0 dc {vdd/2} ac 1
vctaa ctaa 0 {vdd/3}
vctxa ctxa 0 {vdd/3}

* ---- CTA node ---------------------------------------------------------------------------
ibb   vs ibvb 10n
xcb   vpb 0 ctab ctxb vs 0 vddl okh ibvb 0 0 0 0 0 flhb sshc_core
vpb   vpb  0 {vdd/2}
vctab ctab 0 dc {vdd/3} ac 1
vctxb ctxb 0 {vdd/3}

.control
set num_threads=1
ac lin 1 100k 100k
let c_vp = imag(-i(vpa)) / (2 * pi * 100e3)
let c_t = imag(-i(vctab)) / (2 * pi * 100e3)
echo c_vp = $&c_vp
echo c_t = $&c_t
.endc
}
    set figures [simulate $dir char_cap "Characterisation: node capacitances of the switch side" $body]
    need $figures {c_vp c_t} char_cap
    foreach key {c_vp c_t} {
        if {[dict get $figures $key] <= 0} { fail "char_cap: $key = [dict get $figures $key]" }
    }
    return $figures
}

# ---- comparators ---------------------------------------------------------------
# ZC, SPASS and the bridge through half a MEMS cycle that starts 30 mV short of conduction,
# so COND rises at a small current; drop steps for the ZC's delays; a ramp through POL.
proc characterise::comparators {dir} {
    set body {
vsup sup 0 {vdd}

* ---- half a MEMS cycle ----------------------------------------------------------------
rst   sup tvs 1k
cst   tvs 0 1u
xtb   tvs 0 tzb tpb tok tvb trt sshc_bias
xtz   tvr tvs tvmax tspg tcond 0 tzb 0 sshc_zc
xtp   tvr tvs tspg tvmax 0 sshc_pass
xtbr  tvp tvn tvr 0 sshc_bridge
xtpol tvp tvn tvs tpolh tpb 0 sshc_pol
ctc   tcond 0 5f
ctpl  tpolh 0 5f
xtok  tok tok 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 nf=1
xtvb  tvb tvb 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 nf=1
xtrt  trt trt 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 nf=1
ctp   tvp tvn 100p
rtp   tvp tvn 10meg
itp   tvn tvp dc 0 sin(0 18.8u 10k 40u)
.ic v(tvs)={vdd} v(tvp)={vdd-0.03} v(tvn)=0 v(tvr)={vdd-0.03} v(tspg)={vdd} v(tvmax)={vdd}

* ---- drop steps through 10 kohm, SPG loaded by SPASS ---------------------------------
rsst  sup svs 1k
csst  svs 0 1n
xsb   svs 0 szb spb sok svb srt sshc_bias
xsz   svr svs svr sspg scond 0 szb 0 sshc_zc
xsp   sdummy svs sspg svr 0 sshc_pass
csc   scond 0 5f
rsvr  sstep svr 10k
vstep sstep 0 pwl(0 {vdd-0.05} 60u {vdd-0.05} 60.1u {vdd+0.1} 80u {vdd+0.1} 80.1u {vdd-0.05})
rsdm  sdummy svs 1meg
xsok  sok sok 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 nf=1
xspb  spb spb 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 nf=1
xsvb  svb svb 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 nf=1
xsrt  srt srt 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 nf=1

* ---- POL: 100 mV ramp through VN = V_S / 2 ------------------------------------------------
rpst  sup pvs 1k
cpst  pvs 0 1n
xpb   pvs 0 pzb ppb pok pvb prt sshc_bias
xpp   pvp pvn pvs ppolh ppb 0 sshc_pol
cpp   ppolh 0 5f
xpzb  pzb pzb 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 nf=1
xpok  pok pok 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 nf=1
xpvb  pvb pvb 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 nf=1
xprt  prt prt 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 nf=1
rpvn  pvnsrc pvn 10k
rpvp  pvpsrc pvp 10k
vpvn  pvnsrc 0 {vdd/2}
vpvp  pvpsrc 0 pwl(0 {vdd/2-0.05} 60u {vdd/2-0.05} 110u {vdd/2+0.05})

.option reltol=1e-4
.control
set num_threads=1
tran 5n 110u 0 20n uic

* half cycle: the first COND rise, and the last fall before the current reverses at 90 us
let half = v(tvs)/2
meas tran t_rise when v(tcond)=half rise=1 td=40u
let m = length(time) - 1
let high = v(tcond) gt half
let fedge = (high[0,m-1] - high[1,m]) gt 0.5
let late = (time[1,m] gt 40u)*(time[1,m] lt 95u)
let t_fall = vecmax(time[1,m]*fedge*late)
echo t_fall = $&t_fall
let drop = v(tvp) - v(tvn) - v(tvs)
meas tran v_on find drop at=65u

* delays of drop steps from -50 mV to +100 mV and back
let shalf = v(svs)/2
meas tran ts_rise when v(scond)=shalf rise=1 td=60u
meas tran ts_fall when v(scond)=shalf fall=1 td=80u
let t_cond_rise = ts_rise - 60.05u
let t_cond_fall = ts_fall - 80.05u
echo t_cond_rise = $&t_cond_rise
echo t_cond_fall = $&t_cond_fall

* POL threshold on the ramp
let phalf = v(pvs)/2
meas tran tp when v(ppolh)=phalf rise=1 td=60u
let pdiff = v(pvp) - v(pvn)
meas tran v_pol find pdiff at=tp
.endc
}
    set figures [simulate $dir char_comp "Characterisation: ZC, SPASS, bridge and POL" $body]
    need $figures {t_rise t_fall v_on t_cond_rise t_cond_fall v_pol} char_comp

    # Thresholds in SPASS current: the piezo current one comparator delay before each edge.
    set pi 3.14159265358979
    set t_fall [dict get $figures t_fall]
    if {$t_fall < 50e-6} { fail "char_comp: COND did not fall in the half cycle" }
    foreach {key edge delay} [list i_cond_rise t_rise t_cond_rise i_cond_fall t_fall t_cond_fall] {
        set at [expr {[dict get $figures $edge] - [dict get $figures $delay] - 40e-6}]
        dict set figures $key [expr {18.8e-6 * sin(2 * $pi * 10e3 * $at)}]
    }
    if {[dict get $figures i_cond_rise] <= [dict get $figures i_cond_fall]} {
        fail "char_comp: COND rises at [dict get $figures i_cond_rise] A, not above its fall at [dict get $figures i_cond_fall] A"
    }
    return [dict filter $figures key v_on v_pol t_cond_rise t_cond_fall i_cond_rise i_cond_fall]
}

# ---- parameter file -------------------------------------------------------------
# Plain numbers, one 'name value' line each, as the model reads them.
proc characterise::all {dir vdd vddl} {
    set params [dict create v_s $vdd]
    set params [dict merge $params [switches $dir $vdd $vddl] [boost $dir $vdd $vddl] \
                    [capacitances $dir] [comparators $dir]]
    set path [file join $dir sshc.par]
    set channel [open $path w]
    dict for {key value} $params {
        puts $channel [format "%s %.6e" $key $value]
    }
    close $channel
    return $path
}
