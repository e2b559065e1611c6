# ============================================================================
# flip_post.tcl   flip benches: measurement and self-checks
# ============================================================================
# A run whose self-checks failed (COND never rose, or the bias current fell under 5 nA)
# prints fe = 0, so that it misses its row instead of passing on a good-looking flip.

if {[llength $argv] < 2} {
    puts stderr "usage: flip_post.tcl FLIPS TABLE \[TABLE ...\]"
    exit 2
}
set tables [lassign $argv flips]
if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "flip_post: SIGNOFF_DIR is not set"
    exit 2
}
set dir $env(SIGNOFF_DIR)
set root [file dirname [file dirname [file normalize [info script]]]]

# deck figures
set log [file join $dir run.log]
if {[catch {open $log} channel]} {
    puts stderr "flip_post: no $log"
    exit 2
}
set text [read $channel]
close $channel
foreach name {cond_rose ibias_min_na} {
    if {![regexp -line "^$name = (\\S+)\\s*\$" $text -> value] || ![string is double -strict $value]} {
        puts stderr "flip_post: $log has no figure $name"
        exit 2
    }
    set deck($name) $value
}

# self-checks
# A run that fails them may hold no flip at all, so it is not measured.
set failed {}
if {$deck(cond_rose) != 1} { lappend failed "COND was low before the first crossing" }
if {$deck(ibias_min_na) < 5} { lappend failed "bias current $deck(ibias_min_na) nA, under 5 nA" }
if {[llength $failed]} {
    puts stderr "flip_post: self-check failed: [join $failed {; }]"
    puts "fe = 0"
    puts "order_ok = 0"
    exit 0
}

# measurement
proc measure {path flips} {
    global root
    if {[catch {exec tclsh [file join $root tools flipfe.tcl] $path --flips $flips --each} out]} {
        puts stderr "flip_post: measurement of [file tail $path] failed: $out"
        exit 2
    }
    set figures {}
    foreach line [split $out \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        } else {
            puts stderr $line
        }
    }
    foreach name {fe fe_first flips order_ok} {
        if {![dict exists $figures $name]} {
            puts stderr "flip_post: the measurement of [file tail $path] gave no $name"
            exit 2
        }
    }
    return $figures
}

if {[llength $tables] == 1} {
    set figures [measure [file join $dir [lindex $tables 0]] $flips]
} else {
    set figures [dict create fe 1e9 flips 0 order_ok 1]
    foreach table $tables {
        set one [measure [file join $dir $table] $flips]
        set fe [dict get $one fe]
        dict set figures fe_[file rootname $table] $fe
        if {$fe < [dict get $figures fe]} { dict set figures fe $fe }
        dict incr figures flips [dict get $one flips]
        if {![dict get $one order_ok]} { dict set figures order_ok 0 }
    }
}

dict for {name value} $figures {
    puts "$name = $value"
}
