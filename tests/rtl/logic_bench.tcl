# ============================================================================
# logic_bench.tcl   sequencer logic bench with the real-number model
# ============================================================================
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

proc fail {message} {
    puts stderr "logic_bench: $message"
    exit 1
}

if {$argc > 1} {
    fail "usage: tclsh tests/rtl/logic_bench.tcl ?work folder?"
}
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    fail "PDK_ROOT is not set"
}

# work folder
if {$argc == 1} {
    set work [file normalize [lindex $argv 0]]
} elseif {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file normalize $env(SIGNOFF_DIR)]
} else {
    set work [file join $root build rtl logic_bench]
}
file mkdir $work

# compile
set models [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
set sources [list [file join $models primitives.v] [file join $models sky130_fd_sc_hd.v] \
                 [file join $root rtl sshc_seq.sv] [file join $root model sshc_afe_rn.sv] \
                 [file join $root tests rtl logic_tb.sv]]
set params [file join $root tests cases logic_bench.par]
foreach source [concat $sources [list $params]] {
    if {![file readable $source]} {
        fail "missing $source"
    }
}
set image [file join $work logic_tb.vvp]
file delete -force $image
if {[catch {
    exec iverilog -g2012 -DFUNCTIONAL {-DUNIT_DELAY=#1} -s logic_tb -o $image {*}$sources 2>@1
} output]} {
    puts stderr $output
    fail "iverilog failed"
}

# runs
# The model's range is fixed for a run, so each range is a run of its own. t_stop covers
# the bench's schedule, which stops the run with a message when it is short.
set total 0
foreach {range t_stop} {mems 0.7e-3 bulk 11.5e-3} {
    set log [file join $work logic_$range.log]
    set record [file join $work logic_$range.rec]
    if {[catch {
        exec vvp -n $image +range=$range +params=$params +t_stop=$t_stop +record=$record >$log 2>@1
    } output]} {
        puts stderr $output
        fail "vvp failed in the $range run, see $log"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel

    if {[regexp -all -line {^failures = \d+$} $text] != 1} {
        fail "no single failures line in $log"
    }
    regexp -line {^failures = (\d+)$} $text match figure
    if {![regexp -line {\$finish called} $text]} {
        fail "the $range run did not reach its end, see $log"
    }
    foreach line [split $text \n] {
        if {[regexp {^(case |FAIL |  flip |  phase |watchdog)} $line]} {
            puts "$range: $line"
        }
    }
    incr total $figure
}
puts "failures = $total"
