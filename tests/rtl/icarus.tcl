# ============================================================================
# icarus.tcl     compile and run the Icarus benches of the sequencer
# ============================================================================
namespace eval icarus {}

proc icarus::fail {name message} {
    puts stderr "$name: $message"
    exit 1
}

# Work folder: the argument, else the sign-off's run folder, else build/rtl/NAME.
proc icarus::work {root name arguments} {
    global env
    if {[llength $arguments] > 1} {
        fail $name "usage: tclsh tests/rtl/$name.tcl ?work folder?"
    }
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        fail $name "PDK_ROOT is not set"
    }
    if {[llength $arguments] == 1} {
        set work [file normalize [lindex $arguments 0]]
    } elseif {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
        set work [file normalize $env(SIGNOFF_DIR)]
    } else {
        set work [file join $root build rtl $name]
    }
    file mkdir $work
    return $work
}

# Compiles TOP from the kit's functional cell models and the sources; returns the image.
proc icarus::compile {name work top sources} {
    global env
    set models [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
    set sources [concat [list [file join $models primitives.v] [file join $models sky130_fd_sc_hd.v]] $sources]
    foreach source $sources {
        if {![file readable $source]} { fail $name "missing $source" }
    }
    set image [file join $work $top.vvp]
    file delete -force $image
    if {[catch {
        exec iverilog -g2012 -DFUNCTIONAL {-DUNIT_DELAY=#1} -s $top -o $image {*}$sources 2>@1
    } output]} {
        puts stderr $output
        fail $name "iverilog failed"
    }
    return $image
}

# Runs the image with its plusargs, output in LOG; returns the output once the run has reached
# its $finish.
proc icarus::run {name image log args} {
    if {[catch {exec vvp -n $image {*}$args >$log 2>@1} output]} {
        puts stderr $output
        fail $name "vvp failed, see $log"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {![regexp -line {\$finish called} $text]} {
        fail $name "the run did not reach its end, see $log"
    }
    return $text
}

# The one value of a 'NAME = N' line.
proc icarus::figure {name text key log} {
    if {[regexp -all -line "^$key = \\d+\$" $text] != 1} {
        fail $name "no single $key line in $log"
    }
    regexp -line "^$key = (\\d+)\$" $text -> value
    return $value
}
