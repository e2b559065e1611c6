# ============================================================================
# reset.tcl   Icarus reset test of the sequencer
# ============================================================================
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

proc fail {message} {
    puts stderr "reset: $message"
    exit 1
}

if {$argc > 1} {
    fail "usage: tclsh tests/rtl/reset.tcl ?work folder?"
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
    set work [file join $root build rtl reset]
}
file mkdir $work

# compile
set models [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
set sources [list [file join $models primitives.v] [file join $models sky130_fd_sc_hd.v] \
                 [file join $root rtl sshc_seq.sv] [file join $root tests rtl reset_tb.sv]]
foreach source $sources {
    if {![file readable $source]} {
        fail "missing $source"
    }
}
set image [file join $work reset_tb.vvp]
file delete -force $image
if {[catch {
    exec iverilog -g2012 -DFUNCTIONAL {-DUNIT_DELAY=#1} -s reset_tb -o $image {*}$sources 2>@1
} output]} {
    puts stderr $output
    fail "iverilog failed"
}

# run
set log [file join $work reset_tb.log]
if {[catch {exec vvp -n $image >$log 2>@1} output]} {
    puts stderr $output
    fail "vvp failed, see $log"
}
set channel [open $log]
set text [read $channel]
close $channel

# figures
foreach name {unknown_at_start checked_outputs unknown_outputs} {
    if {[regexp -all -line "^$name = \\d+\$" $text] != 1} {
        fail "no single $name line in $log"
    }
    regexp -line "^$name = (\\d+)\$" $text match figure($name)
}
if {![regexp -line {\$finish called} $text]} {
    fail "the bench did not reach its end, see $log"
}
if {$figure(checked_outputs) == 0} {
    fail "no output was checked"
}
# A bench whose outputs start known proves nothing about reset.
if {$figure(unknown_at_start) == 0} {
    fail "no output was unknown before reset"
}
foreach line [split $text \n] {
    if {[regexp { (held|released): } $line]} {
        puts stderr $line
    }
}
puts "unknown_outputs = $figure(unknown_outputs)"
puts "checked_outputs = $figure(checked_outputs)"
