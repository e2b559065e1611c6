# ============================================================================
# flipfe.test    tests of the flip-efficiency measurement
# ============================================================================
package require tcltest 2.5
namespace import tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools flipfe.tcl]
set script [file join $root tools flipfe.tcl]
set scratch [file join $root build test flipfe]
file delete -force $scratch
file mkdir $scratch

# ---- helpers ----------------------------------------------------------------
set vs 3.0
set head "time v(vp) v(vn) v(cta) v(g1) v(g2) v(g3) v(g4) v(g5) v(vs)"
set gates_of {p {g1 g2} 0 {g3} n {g4 g5}}
set p {5 5 0 0 0}
set z {0 0 5 0 0}
set n {0 0 0 5 5}

# One sample; VP carries V_PT and VN stays at ground for V_PT > 0, and the reverse for V_PT < 0.
proc sample {t vpt gates} {
    global vs
    if {$vpt >= 0} { set terminals [list $vpt 0.0] } else { set terminals [list 0.0 [expr {-$vpt}]] }
    set levels [lmap gate {g1 g2 g3 g4 g5} { expr {$gate in $gates ? 5.0 : 0.0} }]
    return [list $t {*}$terminals 0.5 {*}$levels $vs]
}

# Synthetic record of flips {{before after} ...}: gates at 0 or 5 V with ideal steps.
proc table {flips {gap 50e-6} {phase 1e-6} {edge 10e-9} {order {}}} {
    global gates_of
    set rows {}
    set t 0.0
    foreach flip $flips {
        lassign $flip before after
        set sequence $order
        if {![llength $sequence]} { set sequence [expr {$before > 0 ? {p 0 n} : {n 0 p}}] }
        lappend rows [sample $t $before {}]
        set t [expr {$t + $gap}]
        lappend rows [sample $t $before {}]
        foreach name $sequence {
            set gates [dict get $gates_of $name]
            lappend rows [sample [expr {$t + $edge}] $before $gates]
            set t [expr {$t + $phase}]
            lappend rows [sample $t $before $gates]
            lappend rows [sample [expr {$t + $edge}] $after {}]
            set t [expr {$t + $phase}]
            lappend rows [sample $t $after {}]
        }
        set t [expr {$t + $gap}]
        lappend rows [sample $t $after {}]
    }
    return $rows
}

proc flat {t vp vn {gates {0 0 0 0 0}} {cta 0.5}} {
    global vs
    return [list $t $vp $vn $cta {*}$gates $vs]
}

proc write {rows {header {}} {name w.txt}} {
    global head scratch
    if {$header eq ""} { set header $head }
    set path [file join $scratch $name]
    set channel [open $path w]
    puts $channel $header
    foreach row $rows {
        puts $channel [join [lmap value $row { format %.9e $value }]]
    }
    close $channel
    return $path
}

proc run {path flips} {
    return [flipfe::figures [flipfe::measure [flipfe::read_table $path]] $flips]
}

# {errorcode message} of a script that must fail
proc fails {script} {
    if {[catch {uplevel 1 $script} message options] == 1} {
        return [list [dict get $options -errorcode] $message]
    }
    return [list none $message]
}

proc gates_seen {intervals} {
    return [lsort -unique [lsearch -all -inline -index 2 -subindices $intervals *]]
}

# -result {value tolerance}
proc near {expected actual} {
    lassign $expected value tolerance
    expr {[string is double -strict $actual] && abs($actual - $value) <= $tolerance}
}
tcltest::customMatch near near

# ---- flip efficiency --------------------------------------------------------
test known-answer {1/3 on two flips, both in order} -body {
    set figures [run [write [table {{3.0 -1.0} {-3.0 1.0}}]] 2]
    list [format %.6f [dict get $figures fe]] [dict get $figures flips] [dict get $figures order_ok]
} -result {0.333333 2 1}

test factor-of-two {half the after voltage halves fe} -body {
    dict get [run [write [table {{3.0 -0.5} {-3.0 0.5}}]] 2] fe
} -match near -result {0.16666667 1e-6}

test swapped-edge {before and after taken the wrong way round would give 3} -body {
    dict get [run [write [table {{3.0 -1.0}}]] 1] fe
} -match near -result {0.33333333 1e-6}

test swapped-sign {V_PT keeps its sign: no flip, although the ratio is the same} -body {
    dict get [run [write [table {{3.0 1.0}}]] 1] order_ok
} -result 0

test wrong-phase-order {phi_n first with V_PT > 0} -body {
    dict get [run [write [table {{3.0 -1.0}} 50e-6 1e-6 10e-9 {n 0 p}]] 1] order_ok
} -result 0

test worst-polarity-negative {the V_PT < 0 flip is the worse} -body {
    dict get [run [write [table {{3.0 -1.2} {-3.0 0.9}}]] 2] fe
} -match near -result {0.3 1e-6}

test worst-polarity-positive {the V_PT > 0 flip is the worse} -body {
    dict get [run [write [table {{3.0 -0.9} {-3.0 1.2}}]] 2] fe
} -match near -result {0.3 1e-6}

test wrong-flip-count {two flips where three were due} -body {
    set figures [run [write [table {{3.0 -1.0} {-3.0 1.0}}]] 3]
    list [dict get $figures order_ok] [dict get $figures flips]
} -result {0 2}

# ---- inputs that must fail --------------------------------------------------
test missing-file {no table} -body {
    lindex [fails { flipfe::read_table [file join $scratch nothing.txt] }] 0
} -result {FLIPFE DATA}

test empty-file {empty table} -body {
    set path [file join $scratch e.txt]
    close [open $path w]
    lindex [fails { flipfe::read_table $path }] 0
} -result {FLIPFE DATA}

test garbled-row {a row cut short and not a number} -body {
    set path [write [table {{3.0 -1.0}}]]
    set channel [open $path a]
    puts $channel "1.0e-3 0.3 garbage"
    close $channel
    lindex [fails { flipfe::read_table $path }] 0
} -result {FLIPFE DATA}

test missing-column {no vs column} -body {
    set rows [lmap row [table {{3.0 -1.0}}] { lrange $row 0 end-1 }]
    set path [write $rows [lrange $head 0 end-1]]
    lindex [fails { flipfe::read_table $path }] 0
} -result {FLIPFE DATA}

test no-flip {no switch ever on} -body {
    set rows [list [list 0.0 3 0 0.5 0 0 0 0 0 $vs] [list 1e-6 3 0 0.5 0 0 0 0 0 $vs]]
    set path [write $rows]
    lindex [fails { run $path 1 }] 0
} -result {FLIPFE DATA}

test command-line-fails {a missing table gives an error and a nonzero exit} -body {
    set code [catch {exec [info nameofexecutable] $script [file join $scratch nothing.txt]} output options]
    list $code [lindex [dict get $options -errorcode] 0] [string match *error* $output]
} -result {1 CHILDSTATUS 1}

test join-window {record ending inside the join window} -body {
    set path [write [table {{3.0 -1.0}} 5e-6]]
    fails { run $path 1 }
} -match glob -result {{FLIPFE DATA} *join window*}

test repeated-column {g1 twice} -body {
    set rows [lmap row [table {{3.0 -1.0}}] { linsert $row end 0.0 }]
    set path [write $rows "$head v(g1)"]
    fails { flipfe::read_table $path }
} -match glob -result {{FLIPFE DATA} *repeated*}

test merged-flips {two flips 2 us apart join into one cluster of six phase segments} -body {
    set rows [table {{3.0 -1.0}} 50e-6]
    set t_end [lindex $rows end 0]
    set rows [lrange $rows 0 end-1]
    foreach row [lrange [table {{-1.0 0.3}} 2e-6] 1 end] {
        lappend rows [lreplace $row 0 0 [expr {[lindex $row 0] + $t_end - 48e-6}]]
    }
    lappend rows [lreplace [lindex $rows end] 0 0 [expr {[lindex $rows end 0] + 50e-6}]]
    set path [write $rows]
    fails { run $path 1 }
} -match glob -result {{FLIPFE DATA} *merged*}

# ---- on-threshold and sampling instants -------------------------------------
# S2's V_GS is taken to its lower terminal, so VN below ground by more than 10 % of V_S turns it on.
foreach {vn on} {-0.5 1 -0.2 0} {
    test terminal-below-ground-$vn "VN at $vn V: S2 on is $on" -body {
        set rows [list [flat 0.0 3.0 0.0] [flat 1e-6 3.0 0.0] [flat 1.01e-6 3.0 $vn] \
                      [flat 1.2e-6 3.0 $vn] [flat 1.21e-6 3.0 0.0] [flat 3e-6 3.0 0.0]]
        expr {"g2" in [gates_seen [flipfe::on_intervals [flipfe::read_table [write $rows]]]]}
    } -result $on
}

foreach {share on} {0.09 0 0.11 1} {
    test gate-threshold-$share "S3 gate at $share V_S: on is $on" -body {
        set gates [list 0 0 [expr {$share * $vs}] 0 0]
        set rows [list [flat 0.0 0.0 0.0] [flat 1e-6 0.0 0.0] [flat 1.01e-6 0.0 0.0 $gates] \
                      [flat 2e-6 0.0 0.0 $gates] [flat 2.01e-6 0.0 0.0] [flat 3e-6 0.0 0.0]]
        expr {"g3" in [gates_seen [flipfe::on_intervals [flipfe::read_table [write $rows]]]]}
    } -result $on
}

# V_PT ramps 3.0 to 2.0 V over the 40 ns before the first on, and -1.0 to -1.5 V over the 40 ns after
# the last off. The samples 20 ns out read 2.5 and -1.25 V, so fe is 0.5.
test vpt-20ns-from-edges {before and after are sampled 20 ns out} -body {
    set t_on 10e-6
    set rows [list [flat 0.0 3.0 0.0] [flat [expr {$t_on - 40e-9}] 3.0 0.0] \
                  [flat [expr {$t_on - 1e-12}] 2.0 0.0] [flat $t_on 2.0 0.0 $p] \
                  [flat [expr {$t_on + 1e-6}] 1.0 0.0 $p] [flat [expr {$t_on + 1.01e-6}] 1.0 0.0] \
                  [flat [expr {$t_on + 2e-6}] 1.0 0.0] [flat [expr {$t_on + 2.01e-6}] 0.0 0.0 $z] \
                  [flat [expr {$t_on + 3e-6}] 0.0 0.0 $z] [flat [expr {$t_on + 3.01e-6}] 0.0 0.0] \
                  [flat [expr {$t_on + 4e-6}] 0.0 0.0] [flat [expr {$t_on + 4.01e-6}] 0.0 1.0 $n] \
                  [flat [expr {$t_on + 5e-6}] 0.0 1.0 $n]]
    set t_off [expr {$t_on + 5e-6 + 1e-12}]
    lappend rows [flat $t_off 0.0 1.0] [flat [expr {$t_off + 40e-9}] 0.0 1.5] [flat [expr {$t_off + 30e-6}] 0.0 1.5]
    set flips [flipfe::measure [flipfe::read_table [write $rows]]]
    set flip [lindex $flips 0]
    list [llength $flips] [format %.2f [dict get $flip before]] [format %.3f [dict get $flip after]] \
        [format %.3f [dict get $flip fe]]
} -result {1 2.50 -1.250 0.500}

# ---- gap between phases -----------------------------------------------------
test gap-known-answer {1 us phases with 10 ns edges leave 1 us between phases} -body {
    flipfe::min_gap [flipfe::measure [flipfe::read_table [write [table {{3.0 -1.0} {-3.0 1.0}}]]]]
} -match near -result {1e-6 20e-9}

foreach {first second} {0.4e-6 0.7e-6 0.7e-6 0.4e-6} {
    test gap-worst-$first-$second "gaps of $first and $second s: the least is taken" -body {
        set t0 5e-6
        set rows [list [flat 0.0 3.0 0.0] [flat [expr {$t0 - 1e-9}] 3.0 0.0] [flat $t0 3.0 0.0 $p] \
                      [flat [expr {$t0 + 1e-6}] 1.0 0.0 $p] [flat [expr {$t0 + 1e-6 + 1e-9}] 1.0 0.0]]
        set t1 [expr {$t0 + 1e-6 + $first}]
        lappend rows [flat $t1 1.0 0.0] [flat [expr {$t1 + 1e-9}] 0.0 0.0 $z] \
            [flat [expr {$t1 + 1e-6}] 0.0 0.0 $z] [flat [expr {$t1 + 1e-6 + 1e-9}] 0.0 0.0]
        set t2 [expr {$t1 + 1e-6 + $second}]
        lappend rows [flat $t2 0.0 0.0] [flat [expr {$t2 + 1e-9}] 0.0 1.0 $n] \
            [flat [expr {$t2 + 1e-6}] 0.0 1.0 $n] [flat [expr {$t2 + 1e-6 + 1e-9}] 0.0 1.0] \
            [flat [expr {$t2 + 30e-6}] 0.0 1.0]
        flipfe::min_gap [flipfe::measure [flipfe::read_table [write $rows]]]
    } -match near -result {0.4e-6 5e-9}
}

test gap-overlap {phases that overlap give a negative gap} -body {
    set both {5 5 5 0 0}
    set rows [list [flat 0.0 3.0 0.0] [flat 5e-6 3.0 0.0] [flat [expr {5e-6 + 1e-9}] 3.0 0.0 $p] \
                  [flat 6e-6 1.0 0.0 $p] [flat [expr {6e-6 + 1e-9}] 1.0 0.0 $both] \
                  [flat 6.1e-6 1.0 0.0 $both] [flat [expr {6.1e-6 + 1e-9}] 1.0 0.0 $z] \
                  [flat 7e-6 0.0 0.0 $z] [flat [expr {7e-6 + 1e-9}] 0.0 0.0] [flat 40e-6 0.0 0.0]]
    expr {[flipfe::min_gap [flipfe::measure [flipfe::read_table [write $rows]]]] < 0}
} -result 1

test gap-command-line {--gap takes the least over two tables} -body {
    set a [write [table {{3.0 -1.0}}] {} a.txt]
    set b [write [table {{-3.0 1.0}} 50e-6 0.5e-6] {} b.txt]
    set output [exec [info nameofexecutable] $script --gap $a $b]
    if {![regexp {^min_gap_ns = (\S+)$} $output -> value]} { error "unparsed output: $output" }
    set value
} -match near -result {500 20}

tcltest::cleanupTests
