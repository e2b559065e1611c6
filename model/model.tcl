# ============================================================================
# model.tcl      characterise the blocks, then run the model
# ============================================================================
# usage: tclsh model/model.tcl ?mems|bulk ...?   (under signoff, in $SIGNOFF_DIR)
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model characterise.tcl]
source [file join $root model run.tcl]

proc main {root ranges} {
    global env
    foreach key {SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_VDDL} {
        if {![info exists env($key)]} { throw {MODEL} "$key is not set: run under signoff" }
    }
    set dir $env(SIGNOFF_DIR)
    set params [characterise::all $dir $env(SIGNOFF_VDD) $env(SIGNOFF_VDDL)]
    set binary [model::compile $root $dir]
    foreach range $ranges {
        set figures [model::run $root $dir $binary $params $range]
        dict for {key value} $figures {
            if {$key eq "fe_each"} continue
            if {$key eq "cpu_s"} {
                puts "model run time, $range: $value s"
            } else {
                puts [format "%s_%s = %s" $range $key $value]
            }
        }
    }
}

set ranges [expr {$argc ? $argv : {mems bulk}}]
foreach range $ranges {
    if {$range ni {mems bulk}} {
        puts stderr "model: unknown range $range"
        exit 1
    }
}
try {
    main $root $ranges
} trap {CHARACTERISE} {message} {
    puts stderr "model: characterisation: $message"
    exit 1
} trap {MODEL} {message} {
    puts stderr "model: $message"
    exit 1
}
