# ============================================================================
# run.tcl        compile and run the model, measure its record
# ============================================================================
namespace eval model {
    # Crossings fall at (k - 1/2) half periods, so the record starts and ends between two.
    # It holds the last ten flips.
    variable runs {
        mems {flips 10  half_period 50e-6}
        bulk {flips 300 half_period 2.5e-3}
    }
}

proc model::compile {root dir} {
    global env
    set cells [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
    set binary [file join $dir sshc_model.vvp]
    set sources [list [file join $cells primitives.v] [file join $cells sky130_fd_sc_hd.v] \
                     [file join $root rtl sshc_seq.sv] [file join $root model sshc_afe_rn.sv] \
                     [file join $root model sshc_model.sv]]
    if {[catch {
        exec iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s sshc_model -o $binary {*}$sources 2>@1
    } message]} {
        throw {MODEL} "iverilog: $message"
    }
    return $binary
}

# Runs one range and returns its figures: fe (the flip-efficiency measurement on the record),
# fe_each (every measured flip in turn), flips, order_ok and the CPU seconds of the run.
# A preset run names its own record and gives flips, t_stop and the piezo's phase and C_T's
# start as in a transistor deck: {name bulk_preset flips 2 t_stop 2.95e-3 phase_deg 149.76 v_ct0 1.49}.
proc model::run {root dir binary params range {preset {}}} {
    variable runs
    if {[dict size $preset]} {
        set name [dict get $preset name]
        set flips [dict get $preset flips]
        set t_stop [dict get $preset t_stop]
        set record_from 0.0
        set start_args [list +phase_deg=[dict get $preset phase_deg] +v_ct0=[dict get $preset v_ct0]]
    } else {
        set name $range
        set flips [dict get $runs $range flips]
        set half [dict get $runs $range half_period]
        set t_stop [expr {$flips * $half}]
        set record_from [expr {max(0.0, $t_stop - 10 * $half)}]
        set start_args {}
    }
    set record [file join $dir model_$name.txt]
    set log [file join $dir model_$name.log]

    set start [clock milliseconds]
    if {[catch {
        exec vvp -n $binary +params=$params +range=$range +t_stop=$t_stop {*}$start_args \
            +record_from=$record_from +record=$record >$log 2>@1
    } message]} {
        throw {MODEL} "the $name run failed: $message (see $log)"
    }
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {![regexp -line {^flips = (\d+)$} $text -> counted]} {
        throw {MODEL} "the $name run printed no flip count (see $log)"
    }
    if {$counted != $flips} {
        throw {MODEL} "the $name run made $counted flips, not $flips"
    }

    source [file join $root tools flipfe.tcl]
    try {
        set measured [flipfe::measure [flipfe::read_table $record]]
        set figures [flipfe::figures $measured [expr {min($flips, 10)}]]
    } trap {FLIPFE DATA} {message} {
        throw {MODEL} "measurement of $record: $message"
    }
    set each {}
    foreach flip $measured { lappend each [format %.6f [dict get $flip fe]] }
    return [dict create \
        fe       [format %.6f [dict get $figures fe]] \
        fe_each  $each \
        order_ok [dict get $figures order_ok] \
        cpu_s    [format %.2f $seconds]]
}
