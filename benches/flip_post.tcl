# ============================================================================
# flip_post.tcl   flip benches: measurement and self-checks
# ============================================================================
# usage: tclsh benches/flip_post.tcl TABLE FLIPS
# Runs the flip-efficiency measurement on TABLE in $SIGNOFF_DIR and prints its figures.
# A run that was not conducting before its first crossing, or whose bias current fell under
# 5 nA, prints fe = 0 so that it misses its row.

if {[llength $argv] != 2} {
    puts stderr "usage: flip_post.tcl TABLE FLIPS"
    exit 2
}
lassign $argv table flips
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

# measurement
if {[catch {exec python3 [file join $root tools flipfe.py] [file join $dir $table] --flips $flips --each} out]} {
    puts stderr "flip_post: measurement failed: $out"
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
        puts stderr "flip_post: the measurement gave no $name"
        exit 2
    }
}

# self-checks
set failed {}
if {$deck(cond_rose) != 1} { lappend failed "COND was low before the first crossing" }
if {$deck(ibias_min_na) < 5} { lappend failed "bias current $deck(ibias_min_na) nA, under 5 nA" }
if {[llength $failed]} {
    puts stderr "flip_post: self-check failed: [join $failed {; }]"
    dict set figures fe 0
    dict set figures order_ok 0
}
dict for {name value} $figures {
    puts "$name = $value"
}
