# ============================================================================
# run_flow.tcl   sequencer through the stock OpenROAD flow
# ============================================================================
set root [file dirname [file dirname [file normalize [info script]]]]

if {$argc > 1} {
    puts stderr "usage: tclsh flow/run_flow.tcl ?work folder?"
    exit 1
}
foreach name {PDK_ROOT FLOW_HOME} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "run_flow: $name is not set"
        exit 1
    }
}
set makefile [file join $env(FLOW_HOME) Makefile]
if {![file readable $makefile]} {
    puts stderr "run_flow: no Makefile at $makefile"
    exit 1
}

# fresh work folder
if {$argc == 1} {
    set work [file normalize [lindex $argv 0]]
} else {
    set work [file join $root build orfs]
}
# The folder is emptied, so it must lie below the project's root or outside it.
set parts [file split $work]
if {[lrange [file split $root] 0 [llength $parts]-1] eq $parts} {
    puts stderr "run_flow: will not empty $work, which holds the project"
    exit 1
}
file delete -force $work
file mkdir $work
cd $work

# stock flow
set env(TMPDIR) /tmp
set log [file join $work flow.log]
set start [clock seconds]
set failed [catch {
    exec make -f $makefile DESIGN_CONFIG=[file join $root flow config.mk] >$log 2>@1
}]
set seconds [expr {[clock seconds] - $start}]
if {$failed} {
    puts stderr "run_flow: the flow failed after $seconds s, see $log"
    exit 1
}
puts stderr "run_flow: flow done in $seconds s"

# figures of the final database
set env(FLOW_WORK) $work
if {[catch {
    exec openroad -no_init -no_splash -exit [file join $root flow flow_figures.tcl] 2>@1
} output]} {
    puts stderr $output
    puts stderr "run_flow: flow_figures.tcl failed"
    exit 1
}
puts $output
