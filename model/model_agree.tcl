# ============================================================================
# model_agree.tcl   model against transistors, MEMS and bulk flips
# ============================================================================
# usage: tclsh model/model_agree.tcl   (under signoff, in $SIGNOFF_DIR)
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model characterise.tcl]
source [file join $root model run.tcl]
source [file join $root tools flipfe.tcl]

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# A transistor run is a flip bench as signoff would run it: the corner's header and cells, the
# kit cells that the deck names, the top level and the sequencer's RTL inlined.
proc transistor_deck {root dir name} {
    global env
    set bench [split [read_file [file join $root benches $name.sp]] \n]
    set kit [read_file [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]]
    # ngspice lowercases d_cosim's sim_args, so a path with capitals (a mktemp folder) would not
    # open. The RTL image is copied into the run folder, where ngspice runs, and named relatively.
    set image {$ROOT/build/rtl/sshc_seq_cosim.vvp}
    set rtl [read_file [file join $root benches seq_rtl.inc]]
    if {[string first $image $rtl] < 0} { throw {MODEL} "seq_rtl.inc does not name $image" }
    file copy -force [file join $root build rtl sshc_seq_cosim.vvp] [file join $dir seq_cosim.vvp]
    set rtl [string map [list $image ./seq_cosim.vvp] $rtl]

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
                default { throw {MODEL} "$name.sp includes $path, which this bench does not know" }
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

    set deck [file join $dir $name.sp]
    set channel [open $deck w]
    puts $channel [lindex $bench 0]
    puts $channel ".include $env(SIGNOFF_HEADER)"
    puts $channel ".include $env(SIGNOFF_NETLIST)"
    puts $channel [join $cells \n]
    puts $channel $body
    close $channel
    return $deck
}

# The bulk preset of benches/bulk_flip.sp: the piezo's phase and C_T's start over V_S.
proc bulk_preset {root} {
    set text [read_file [file join $root benches bulk_flip.sp]]
    if {![regexp -line {^ip\s.*\ssin\(0 17\.7u 200 0 0 ([0-9.]+)\)} $text -> phase]
            || ![regexp -line {^\.param vct = \{([0-9.]+) \* vdd\}} $text -> fraction]} {
        throw {MODEL} "bulk_flip.sp has no piezo phase or C_T preset that this bench can read"
    }
    if {![regexp -line {^tran \S+ ([0-9.]+)m } $text -> stop_ms]} {
        throw {MODEL} "bulk_flip.sp has no transient that this bench can read"
    }
    return [dict create phase_deg $phase fraction $fraction t_stop [expr {$stop_ms * 1e-3}]]
}

# Starts ngspice on a deck in its own folder and returns the pipe; finish waits for it and
# checks its log and the flip bench's self-checks, then returns the measured flips.
proc start {dir deck} {
    return [open "|sh -c {cd \"$dir\" && exec ngspice -b [file tail $deck] >run.log 2>&1}" r]
}

proc finish {root dir name pipe flips} {
    global env
    read $pipe
    if {[catch {close $pipe} message]} { throw {MODEL} "ngspice failed on $name: $message" }
    if {[regexp -line {^.*(?:[Ee]rror|simulation\(s\) aborted|Unable to open).*$} [read_file [file join $dir run.log]] line]} {
        throw {MODEL} "$name: $line"
    }
    set post [file join $root benches flip_post.tcl]
    if {[catch {exec env SIGNOFF_DIR=$dir tclsh $post $flips $name.txt 2>@1} output]} {
        throw {MODEL} "flip_post on $name: $output"
    }
    if {![regexp -line {^fe = (\S+)$} $output -> fe] || ![regexp -line {^order_ok = 1$} $output]} {
        throw {MODEL} "the transistor run $name gave no valid flips: $output"
    }
    try {
        set measured [flipfe::measure [flipfe::read_table [file join $dir $name.txt]]]
    } trap {FLIPFE DATA} {message} {
        throw {MODEL} "measurement of $name: $message"
    }
    return [dict create fe $fe fe_each [lmap flip $measured { format %.6f [dict get $flip fe] }]]
}

proc main {root} {
    global env
    foreach key {SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_VDDL SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($key)]} { throw {MODEL} "$key is not set: run under signoff" }
    }
    set dir $env(SIGNOFF_DIR)

    # transistors, both decks at once
    set start [clock milliseconds]
    set pipes {}
    foreach name {mems_flip bulk_flip} {
        set sub [file join $dir $name]
        file mkdir $sub
        dict set pipes $name [start $sub [transistor_deck $root $sub $name]]
    }

    # model
    set params [characterise::all $dir $env(SIGNOFF_VDD) $env(SIGNOFF_VDDL)]
    set binary [model::compile $root $dir]
    set mems [model::run $root $dir $binary $params mems]
    if {![dict get $mems order_ok]} { throw {MODEL} "the model's MEMS flips are out of order" }
    set preset [bulk_preset $root]
    set bulk [model::run $root $dir $binary $params bulk [dict create name bulk_preset flips 2 \
        t_stop [dict get $preset t_stop] phase_deg [dict get $preset phase_deg] \
        v_ct0 [expr {[dict get $preset fraction] * $env(SIGNOFF_VDD)}]]]
    if {![dict get $bulk order_ok]} { throw {MODEL} "the model's bulk preset flips are out of order" }

    set transistors [dict create]
    dict for {name pipe} $pipes {
        dict set transistors $name [finish $root [file join $dir $name] $name $pipe [expr {$name eq "mems_flip" ? 10 : 2}]]
    }
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]

    # MEMS: the row's figure
    set fe_transistors [dict get $transistors mems_flip fe]
    puts "fe_model = [dict get $mems fe]"
    puts "fe_transistors = $fe_transistors"
    puts [format "delta_fe = %.6f" [expr {abs([dict get $mems fe] - $fe_transistors)}]]

    # bulk: every flip from the same preset
    set model_each [dict get $bulk fe_each]
    set transistor_each [dict get $transistors bulk_flip fe_each]
    if {[llength $model_each] != 2 || [llength $transistor_each] != 2} {
        throw {MODEL} "bulk preset: [llength $model_each] model and [llength $transistor_each] transistor flips, not 2 each"
    }
    set delta_bulk 0.0
    foreach m $model_each t $transistor_each k {1 2} {
        puts "bulk_model_$k = $m"
        puts "bulk_transistors_$k = $t"
        set delta_bulk [expr {max($delta_bulk, abs($m - $t))}]
    }
    puts [format "delta_bulk = %.6f" $delta_bulk]
    puts "run time: model [dict get $mems cpu_s] s MEMS and [dict get $bulk cpu_s] s bulk, transistors [format %.1f $seconds] s for both decks at once"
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
