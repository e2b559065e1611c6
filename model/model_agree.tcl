# ============================================================================
# model_agree.tcl   model against transistors on MEMS flip efficiency
# ============================================================================
# usage: tclsh model/model_agree.tcl   (under signoff, in $SIGNOFF_DIR)
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model characterise.tcl]
source [file join $root model run.tcl]

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# The transistor run is benches/mems_flip.sp as signoff would run it: the corner's header and
# cells, the kit cells that the deck names, the top level and the sequencer's RTL inlined.
proc transistor_deck {root dir} {
    global env
    set bench [split [read_file [file join $root benches mems_flip.sp]] \n]
    set kit [read_file [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]]
    set rtl [string map [list {$ROOT} $root] [read_file [file join $root benches seq_rtl.inc]]]

    set body {}
    foreach line [lrange $bench 1 end] {
        if {[regexp -nocase {^\s*\.lib\s} $line]} continue
        if {[regexp -nocase {^\s*\.include\s+(\S+)} $line -> path]} {
            switch -- [file tail $path] {
                sshc_top.spice {
                    foreach top [split [read_file [file join $root spice sshc_top.spice]] \n] {
                        if {![regexp -nocase {^\s*\.include\s} $top]} { lappend body $top }
                    }
                }
                seq_rtl.inc { lappend body $rtl }
                default { throw {MODEL} "mems_flip.sp includes $path, which this bench does not know" }
            }
            continue
        }
        lappend body $line
    }
    set body [join $body \n]

    set cells {}
    foreach name [lsort -unique [regexp -all -inline {sky130_fd_sc_hd__\w+} $body]] {
        if {![regexp "\n(\\.subckt $name .*?\n\\.ends\[^\n\]*)" $kit -> subckt]} {
            throw {MODEL} "the kit has no cell $name"
        }
        lappend cells $subckt
    }

    set deck [file join $dir mems_flip.sp]
    set channel [open $deck w]
    puts $channel [lindex $bench 0]
    puts $channel ".include $env(SIGNOFF_HEADER)"
    puts $channel ".include $env(SIGNOFF_NETLIST)"
    puts $channel [join $cells \n]
    puts $channel $body
    close $channel
    return $deck
}

proc main {root} {
    global env
    foreach key {SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_VDDL SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($key)]} { throw {MODEL} "$key is not set: run under signoff" }
    }
    set dir $env(SIGNOFF_DIR)

    # model
    set params [characterise::all $dir $env(SIGNOFF_VDD) $env(SIGNOFF_VDDL)]
    set binary [model::compile $root $dir]
    set model [model::run $root $dir $binary $params mems]
    if {![dict get $model order_ok]} { throw {MODEL} "the model's MEMS flips are out of order" }

    # transistors
    set deck [transistor_deck $root $dir]
    set start [clock milliseconds]
    if {[catch {exec sh -c "cd \"$dir\" && ngspice -b mems_flip.sp >run.log 2>&1"} message]} {
        throw {MODEL} "ngspice failed on $deck: $message"
    }
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    if {[regexp -line {^.*(?:[Ee]rror|simulation\(s\) aborted).*$} [read_file [file join $dir run.log]] line]} {
        throw {MODEL} "mems_flip: $line"
    }
    if {[catch {exec tclsh [file join $root benches flip_post.tcl] 10 mems_flip.txt 2>@1} output]} {
        throw {MODEL} "flip_post: $output"
    }
    if {![regexp -line {^fe = (\S+)$} $output -> fe_transistors]
            || ![regexp -line {^order_ok = 1$} $output]} {
        throw {MODEL} "the transistor run gave no valid flips: $output"
    }

    set fe_model [dict get $model fe]
    puts "fe_model = $fe_model"
    puts "fe_transistors = $fe_transistors"
    puts [format "delta_fe = %.6f" [expr {abs($fe_model - $fe_transistors)}]]
    puts "run time on the same 500 us MEMS record: model [dict get $model cpu_s] s, transistors [format %.1f $seconds] s"
}

try {
    main $root
} trap {CHARACTERISE} {message} {
    puts stderr "model_agree: characterisation: $message"
    exit 1
} trap {MODEL} {message} {
    puts stderr "model_agree: $message"
    exit 1
}
