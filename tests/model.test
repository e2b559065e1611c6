# ============================================================================
# model.test     tests of the real-number model and its parameters
# ============================================================================
package require tcltest 2.5
namespace import tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools flipfe.tcl]
source [file join $root model run.tcl]
set scratch [file join $root build test model]
file delete -force $scratch
file mkdir $scratch
set binary [model::compile $root $scratch]

# ---- parameter sets ---------------------------------------------------------
# Lossless but for 1 ohm switches, no parasitics and no drivers' charge, C_T = C_P in the MEMS
# range.
proc ideal {{changes {}}} {
    set params [dict create v_s 3.0 v_on 0.05 c_t 100e-12 c_vp 0 v_pol 0 \
                    i_cond_rise 3e-6 i_cond_fall 1e-6 t_cond_rise 1e-6 t_cond_fall 0.2e-6 \
                    s2.ron 1 s4.ron 1 ron_vstep [expr {3.0 / 7}]]
    foreach switch {s1 s3 s5 sr} {
        for {set k 0} {$k < 8} {incr k} { dict set params $switch.ron.$k 1 }
    }
    foreach switch {s1 s5 sr} {
        for {set k 0} {$k < 8} {incr k} {
            dict set params $switch.q_on.$k 0
            dict set params $switch.q_off.$k 0
        }
    }
    return [dict merge $params $changes]
}

proc write_params {name params {extra {}}} {
    global scratch
    set path [file join $scratch $name.par]
    set channel [open $path w]
    dict for {key value} $params { puts $channel "$key $value" }
    foreach line $extra { puts $channel $line }
    close $channel
    return $path
}

# Runs the model and returns {exit_code output}.
proc simulate {args} {
    global binary
    set code 0
    if {[catch {exec vvp -n $binary {*}$args 2>@1} output options]} {
        set code [lindex [dict get $options -errorcode] 2]
    }
    return [list $code $output]
}

proc mems_fe {params} {
    global scratch root binary
    set figures [model::run $root $scratch $binary $params mems]
    return [dict get $figures fe]
}

# ---- known answers ----------------------------------------------------------
# The piezo current carries on through the flip, so the ideal MEMS figure sits a few
# thousandths above 1/3.
test model-mems-ideal {lossless MEMS flips settle at 1/3} -body {
    expr {abs([mems_fe [write_params ideal [ideal]]] - 1.0 / 3) < 0.01}
} -result 1

test model-mems-double-ct {C_T = 2 C_P settles near 2/5, not 1/3} -body {
    set fe [mems_fe [write_params double [ideal {c_t 200e-12}]]]
    expr {abs($fe - 0.4) < 0.01}
} -result 1

test model-mems-slow-switch {S1 at 10 kohm leaves the first phase short} -body {
    set slow [ideal]
    for {set k 0} {$k < 8} {incr k} { dict set slow s1.ron.$k 10e3 }
    expr {[mems_fe [write_params slow $slow]] < 0.30}
} -result 1

test model-boost-charge {2 pC from CTA at each boosted edge lowers the MEMS figure} -body {
    set loaded [ideal]
    for {set k 0} {$k < 8} {incr k} {
        dict set loaded s1.q_on.$k 2e-12
        dict set loaded s5.q_on.$k 2e-12
    }
    set drop [expr {[mems_fe [write_params ideal [ideal]]] - [mems_fe [write_params loaded $loaded]]}]
    expr {$drop > 0.005 && $drop < 0.05}
} -result 1

test model-bulk-ideal {lossless bulk flips reach 0.4962 after 300} -body {
    set figures [model::run $root $scratch $binary [write_params ideal_bulk [ideal]] bulk]
    expr {abs([dict get $figures fe] - 0.4962) < 0.002}
} -result 1

# ---- missing or garbled parameters ------------------------------------------
set record [file join $scratch record.txt]

test model-no-params {no +params is fatal} -body {
    lassign [simulate +range=mems +t_stop=1e-5 +record=$record] code output
    list $code [string match "*no parameter file*" $output]
} -result {1 1}

test model-missing-file {a parameter file that does not open is fatal} -body {
    lassign [simulate +params=[file join $scratch none.par] +range=mems +t_stop=1e-5 +record=$record] code output
    list $code [string match "*cannot open parameter file*" $output]
} -result {1 1}

test model-missing-key {a parameter left out is fatal} -body {
    set path [write_params nokey [dict remove [ideal] c_t]]
    lassign [simulate +params=$path +range=mems +t_stop=1e-5 +record=$record] code output
    list $code [string match "*parameter c_t missing*" $output]
} -result {1 1}

test model-suffix {a value with a SPICE suffix is fatal} -body {
    set path [write_params suffix [dict remove [ideal] c_t] {{c_t 100p}}]
    lassign [simulate +params=$path +range=mems +t_stop=1e-5 +record=$record] code output
    list $code [string match "*bad line*" $output]
} -result {1 1}

test model-bad-range {an unknown range is fatal} -body {
    lassign [simulate +params=[write_params ideal [ideal]] +range=medium +t_stop=1e-5 +record=$record] code output
    list $code [string match "*not mems or bulk*" $output]
} -result {1 1}

tcltest::cleanupTests
