# ============================================================================
# test.tcl       project tests: measurement, sequencer RTL, ideal bench
# ============================================================================
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set tclsh [info nameofexecutable]
set passed 0
set failed 0

# Runs a command and echoes its output, returning {exit_code output}.
proc run {args} {
    set output ""
    set code 0
    if {[catch {
        set channel [open |[list {*}$args 2>@1] r]
        while {[gets $channel line] >= 0} {
            puts $line
            append output $line \n
        }
        close $channel
    } message options]} {
        set errorcode [dict get $options -errorcode]
        if {[lindex $errorcode 0] eq "CHILDSTATUS"} {
            set code [lindex $errorcode 2]
        } else {
            puts $message
            set code 1
        }
    }
    return [list $code $output]
}

proc tally {suite suite_passed suite_failed} {
    global passed failed
    puts "-- $suite: $suite_passed passed, $suite_failed failed"
    incr passed $suite_passed
    incr failed $suite_failed
}

# ---- measurement tests (tcltest) --------------------------------------------
# A skipped test counts as failed, because a test that can't run has not passed.
set files [lsort [glob -nocomplain -directory tests *.test]]
if {![llength $files]} {
    puts "no tests/*.test found"
    tally tests/*.test 0 1
}
foreach file $files {
    puts "== $file"
    lassign [run $tclsh $file] code output
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total ok skipped bad]
            && $code == 0 && $total == $ok + $skipped + $bad} {
        tally $file $ok [expr {$bad + $skipped}]
    } else {
        puts "$file did not run to its summary"
        tally $file 0 1
    }
}

# ---- sequencer RTL (Icarus) ---------------------------------------------------
puts "== make -s seq-check"
lassign [run make -s seq-check] code output
set counts [regexp -all -inline -line {^(\d+) passed, (\d+) failed$} $output]
if {[llength $counts]} {
    lassign [lrange $counts end-2 end] -> ok bad
    if {$code != 0 && $bad == 0} {
        puts "make seq-check exited with $code"
        incr bad
    }
    tally seq-check $ok $bad
} else {
    puts "seq-check printed no count"
    tally seq-check 0 1
}

# ---- ideal bench ------------------------------------------------------------
# The bench runs in build/test/ideal_flip; sign-off judges its figures, here it must run and print them.
puts "== benches/ideal_flip.tcl"
set work [file join $root build test ideal_flip]
file delete -force $work
file mkdir $work
set env(SIGNOFF_DIR) $work
lassign [run $tclsh benches/ideal_flip.tcl] code output
unset env(SIGNOFF_DIR)
set missing {}
foreach name {fe_mems flips_mems order_ok_mems fe_bulk flips_bulk order_ok_bulk} {
    if {![regexp -line "^$name = \\S+\$" $output]} { lappend missing $name }
}
if {$code == 0 && ![llength $missing]} {
    tally ideal_flip 1 0
} else {
    puts "ideal_flip exited with $code[expr {[llength $missing] ? ", no [join $missing {, }]" : ""}]"
    tally ideal_flip 0 1
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
