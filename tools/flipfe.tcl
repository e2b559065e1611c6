# ============================================================================
# flipfe.tcl     flip-efficiency and gap measurement
# ============================================================================
namespace eval flipfe {
    variable columns     {vp vn cta g1 g2 g3 g4 g5 vs}
    variable on_fraction 0.10
    variable edge_s      20e-9
    variable phase_of    {g1 p g2 p g3 0 g4 n g5 n}
}

# ---- table ------------------------------------------------------------------
proc flipfe::fail {message} {
    throw {FLIPFE DATA} $message
}

proc flipfe::column_name {word} {
    set name [string tolower [string trim $word]]
    if {[string match v(*) $name]} {
        set name [string range $name 2 end-1]
    }
    return $name
}

# Column name to list of values. A table that can't be measured throws FLIPFE DATA.
proc flipfe::read_table {path} {
    variable columns
    if {[catch {
        set channel [open $path]
        try { read $channel } finally { close $channel }
    } text]} {
        fail "cannot read $path: $text"
    }
    set lines {}
    foreach line [split $text \n] {
        if {[string trim $line] ne ""} { lappend lines $line }
    }
    if {![llength $lines]} { fail "$path is empty" }

    # header
    set head [lmap word [regexp -all -inline {\S+} [lindex $lines 0]] { column_name $word }]
    set repeated {}
    foreach name [lsort -unique $head] {
        if {[llength [lsearch -all -exact $head $name]] > 1} { lappend repeated $name }
    }
    if {[llength $repeated]} { fail "$path: column names repeated: [join $repeated]" }
    if {[lindex $head 0] ne "time"} {
        fail "$path: the first line must name the columns, starting with time"
    }
    set missing {}
    foreach name $columns {
        if {$name ni $head} { lappend missing $name }
    }
    if {[llength $missing]} { fail "$path: columns missing: [join $missing]" }

    # rows
    # Fields go through scan, not expr, because expr reads a leading zero as octal.
    set width [llength $head]
    set number {[-+]?(?:(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|(?:[iI][nN][fF](?:[iI][nN][iI][tT][yY])?|[nN][aA][nN]))}
    set row_pattern "^\\s*$number\(?:\\s+$number\)*\\s*\$"
    set format [join [lrepeat $width %g]]
    set rows {}
    set n 1
    foreach line [lrange $lines 1 end] {
        incr n
        if {[regexp {[{}"\\]} $line]} {
            set words [regexp -all -inline {\S+} $line]
        } else {
            set words $line
        }
        if {[llength $words] != $width} {
            fail "$path line $n: [llength $words] fields where the header has $width"
        }
        if {![regexp $row_pattern $line]} {
            fail "$path line $n: not a number: '[string range $line 0 59]'"
        }
        if {[regexp -nocase {(?:^|\s)[-+]?(?:inf|nan)} $line]} {
            fail "$path line $n: nan or inf"
        }
        set values [scan $line $format]
        if {"Inf" in $values || "-Inf" in $values} {
            fail "$path line $n: nan or inf"
        }
        lappend rows $values
    }
    if {[llength $rows] < 2} { fail "$path: fewer than two samples" }

    # ngspice writes a breakpoint twice at the same time, so the later sample of each time is kept.
    set kept {}
    set last [lindex $rows 0 0]
    foreach row $rows {
        set time [lindex $row 0]
        if {$time < $last} { fail "$path: time goes backwards" }
        if {[llength $kept] && $time == $last} {
            lset kept end $row
        } else {
            lappend kept $row
        }
        set last $time
    }
    set data [dict create]
    set k 0
    foreach name $head {
        dict set data $name [lmap row $kept { lindex $row $k }]
        incr k
    }
    return $data
}

# ---- measurement ------------------------------------------------------------
# Linear interpolation of y(t) at x, held at the ends.
proc flipfe::value_at {t y x} {
    set low 0
    set high [llength $t]
    while {$low < $high} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $t $middle] < $x} { set low [expr {$middle + 1}] } else { set high $middle }
    }
    if {$low <= 0} { return [lindex $y 0] }
    if {$low >= [llength $t]} { return [lindex $y end] }
    set t0 [lindex $t $low-1]
    set t1 [lindex $t $low]
    set y0 [lindex $y $low-1]
    set y1 [lindex $y $low]
    return [expr {$y0 + ($y1 - $y0) * ($x - $t0) / ($t1 - $t0)}]
}

# Switch-on intervals {t_on t_off gate}, sorted. V_GS is taken to the lower channel terminal, so a
# terminal pulled below ground turns a grounded switch on.
proc flipfe::on_intervals {data} {
    variable on_fraction
    variable phase_of
    set time [dict get $data time]
    set vs [dict get $data vs]
    set vp [dict get $data vp]
    set vn [dict get $data vn]
    set cta [dict get $data cta]
    set intervals {}
    foreach {gate phase} $phase_of {
        switch $gate {
            g1 { set x [lmap g [dict get $data g1] a $vp b $cta s $vs { expr {($g - min($a, $b)) - $on_fraction * $s} }] }
            g2 { set x [lmap g [dict get $data g2] a $vn s $vs { expr {($g - min($a, 0.0)) - $on_fraction * $s} }] }
            g3 { set x [lmap g [dict get $data g3] a $vp b $vn s $vs { expr {($g - min($a, $b)) - $on_fraction * $s} }] }
            g4 { set x [lmap g [dict get $data g4] a $vp s $vs { expr {($g - min($a, 0.0)) - $on_fraction * $s} }] }
            g5 { set x [lmap g [dict get $data g5] a $vn b $cta s $vs { expr {($g - min($a, $b)) - $on_fraction * $s} }] }
        }
        set x0 [lindex $x 0]
        set t0 [lindex $time 0]
        set on [expr {$x0 > 0}]
        set start [expr {$on ? $t0 : ""}]
        foreach t1 [lrange $time 1 end] x1 [lrange $x 1 end] {
            if {($x1 > 0) != $on} {
                set crossing [expr {$t0 + ($t1 - $t0) * (-$x0) / ($x1 - $x0)}]
                if {$x1 > 0} {
                    set start $crossing
                } else {
                    lappend intervals [list $start $crossing $gate]
                    set start ""
                }
                set on [expr {!$on}]
            }
            set t0 $t1
            set x0 $x1
        }
        if {$start ne ""} {
            lappend intervals [list $start [lindex $time end] $gate]
        }
    }
    return [lsort -real -index 0 [lsort -real -index 1 [lsort -index 2 $intervals]]]
}

# One dict a flip: t_on t_off before after fe pol order order_ok gap (empty with one phase).
proc flipfe::measure {data {join_s 10e-6}} {
    variable edge_s
    variable phase_of
    set time [dict get $data time]
    set vpt [lmap p [dict get $data vp] n [dict get $data vn] { expr {$p - $n} }]
    set first [lindex $time 0]
    set end [lindex $time end]

    # clusters of switch activity
    set clusters {}
    foreach interval [on_intervals $data] {
        if {[llength $clusters] && [lindex $interval 0] - [lindex $clusters end end 1] < $join_s} {
            lset clusters end end+1 $interval
        } else {
            lappend clusters [list $interval]
        }
    }

    set flips {}
    foreach cluster $clusters {
        set t_on [tcl::mathfunc::min {*}[lsearch -all -inline -index 0 -subindices $cluster *]]
        set t_off [tcl::mathfunc::max {*}[lsearch -all -inline -index 1 -subindices $cluster *]]
        if {$t_on - $edge_s < $first} {
            fail [format "a flip at %.4g s lies within 20 ns of the start of the record" $t_on]
        }
        # Switch activity after the end of the record could still belong to this flip.
        if {$end - $t_off < $join_s} {
            fail [format "the record ends %.4g s after the flip at %.4g s, less than the join window" \
                      [expr {$end - $t_off}] $t_on]
        }
        set before [value_at $time $vpt [expr {$t_on - $edge_s}]]
        set after [value_at $time $vpt [expr {$t_off + $edge_s}]]
        if {$before == 0.0} {
            fail [format "V_PT is zero before the flip at %.4g s" $t_on]
        }

        # phase segments {phase first_on last_off}
        set segments {}
        foreach interval [lsort -real -index 0 $cluster] {
            lassign $interval on off gate
            set phase [dict get $phase_of $gate]
            if {[llength $segments] && [lindex $segments end 0] eq $phase} {
                lset segments end 2 [expr {max([lindex $segments end 2], $off)}]
            } else {
                lappend segments [list $phase $on $off]
            }
        }
        set sequence [lsearch -all -inline -index 0 -subindices $segments *]
        set gaps {}
        foreach a [lrange $segments 0 end-1] b [lrange $segments 1 end] {
            lappend gaps [expr {[lindex $b 1] - [lindex $a 2]}]
        }
        if {[llength $sequence] > 3} {
            fail [format "the flip at %.4g s has %d phase segments (%s): flips merged" \
                      $t_on [llength $sequence] [join $sequence ""]]
        }

        set pol [expr {$before > 0 ? 1 : 0}]
        set want [expr {$pol ? {p 0 n} : {n 0 p}}]
        lappend flips [dict create \
            gap      [expr {[llength $gaps] ? [tcl::mathfunc::min {*}$gaps] : ""}] \
            t_on     $t_on \
            t_off    $t_off \
            before   $before \
            after    $after \
            fe       [expr {abs($after) / abs($before)}] \
            pol      $pol \
            order    [join $sequence ""] \
            order_ok [expr {$sequence eq $want && $after * $before < 0}]]
    }
    return $flips
}

# ---- figures ----------------------------------------------------------------
# fe is the worse of the last flip of each polarity among the first n, so both polarities must flip
# well; order_ok needs exactly n flips, each in order.
proc flipfe::figures {flips {n 10}} {
    if {![llength $flips]} { fail "no flip found" }
    if {$n >= 0} {
        set first_n [lrange $flips 0 [expr {$n - 1}]]
    } else {
        set first_n [lrange $flips 0 end-[expr {-$n}]]
    }
    if {![llength $first_n]} { fail "no flip among the first $n" }
    set last [dict create]
    foreach flip $first_n {
        dict set last [dict get $flip pol] [dict get $flip fe]
    }
    set ok [expr {[llength $flips] == $n}]
    foreach flip $flips {
        if {![dict get $flip order_ok]} { set ok 0 }
    }
    return [dict create \
        fe       [tcl::mathfunc::min {*}[dict values $last]] \
        fe_first [dict get [lindex $flips 0] fe] \
        flips    [llength $flips] \
        order_ok $ok]
}

# Least gap between two phases of any flip, from the last switch of one off to the first of the next on.
proc flipfe::min_gap {flips} {
    set gaps {}
    foreach flip $flips {
        if {[dict get $flip gap] ne ""} { lappend gaps [dict get $flip gap] }
    }
    if {![llength $gaps]} { fail "no flip with two phases" }
    return [tcl::mathfunc::min {*}$gaps]
}

# ---- command line -----------------------------------------------------------
proc flipfe::usage {} {
    return "usage: flipfe.tcl \[--flips N\] \[--prefix TEXT\] \[--join-us US\] \[--each\] \[--gap\] TABLE \[TABLE ...\]"
}

proc flipfe::bad_usage {message} {
    puts stderr [usage]
    puts stderr "flipfe: error: $message"
    return 2
}

proc flipfe::main {arguments} {
    set options {--flips --prefix --join-us --each --gap --help}
    set flips 10
    set prefix ""
    set join_us 10.0
    set each 0
    set gap 0
    set tables {}
    set only_tables 0
    for {set k 0} {$k < [llength $arguments]} {incr k} {
        set word [lindex $arguments $k]
        if {$only_tables || ![string match -* $word] || $word eq "-"} {
            lappend tables $word
            continue
        }
        if {$word eq "--"} {
            set only_tables 1
            continue
        }
        set value ""
        set has_value [regexp {^(--[^=]+)=(.*)$} $word -> word value]
        if {$word eq "-h"} { set word --help }
        set matches [lsearch -all -inline -glob $options $word*]
        if {$word in $options} { set matches [list $word] }
        if {[llength $matches] != 1} { return [bad_usage "unknown or ambiguous option $word"] }
        set option [lindex $matches 0]
        if {$option in {--flips --prefix --join-us}} {
            if {!$has_value} {
                if {[incr k] >= [llength $arguments]} { return [bad_usage "$option needs a value"] }
                set value [lindex $arguments $k]
            }
        } elseif {$has_value} {
            return [bad_usage "$option takes no value"]
        }
        switch -- $option {
            --flips {
                if {![regexp {^\s*[-+]?\d+\s*$} $value]} { return [bad_usage "--flips: not a whole number: $value"] }
                scan $value %d flips
            }
            --join-us {
                if {![regexp {^\s*[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?\s*$} $value]} {
                    return [bad_usage "--join-us: not a number: $value"]
                }
                scan $value %g join_us
            }
            --prefix { set prefix $value }
            --each   { set each 1 }
            --gap    { set gap 1 }
            --help {
                puts [usage]
                return 0
            }
        }
    }
    if {![llength $tables]} { return [bad_usage "no table given"] }
    set join_s [expr {$join_us * 1e-6}]

    # --gap: least gap over every flip of every table
    if {$gap} {
        try {
            set worst [tcl::mathfunc::min {*}[lmap path $tables { min_gap [measure [read_table $path] $join_s] }]]
        } trap {FLIPFE DATA} {message} {
            puts stderr "flipfe: error: $message"
            return 2
        }
        puts [format "%smin_gap_ns = %.3f" $prefix [expr {$worst * 1e9}]]
        return 0
    }

    if {[llength $tables] != 1} {
        puts stderr "flipfe: error: one table, unless --gap"
        return 2
    }
    try {
        set measured [measure [read_table [lindex $tables 0]] $join_s]
        set figures [figures $measured $flips]
    } trap {FLIPFE DATA} {message} {
        puts stderr "flipfe: error: $message"
        return 2
    }
    if {$each} {
        set k 0
        foreach flip $measured {
            puts [format "flip %d at %.3f us: %s order %s%s, V_PT %.4f -> %.4f V, fe %.4f" \
                      [incr k] [expr {[dict get $flip t_on] * 1e6}] \
                      [expr {[dict get $flip pol] ? "V_PT>0" : "V_PT<0"}] [dict get $flip order] \
                      [expr {[dict get $flip order_ok] ? "" : " (WRONG)"}] \
                      [dict get $flip before] [dict get $flip after] [dict get $flip fe]]
        }
    }
    puts [format "%sfe = %.6f" $prefix [dict get $figures fe]]
    puts [format "%sfe_first = %.6f" $prefix [dict get $figures fe_first]]
    puts "${prefix}flips = [dict get $figures flips]"
    puts "${prefix}order_ok = [dict get $figures order_ok]"
    return 0
}

# The benches and tests source this file, so main runs only when it is the script itself.
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [flipfe::main $argv]
}
