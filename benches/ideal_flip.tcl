# ============================================================================
# ideal_flip.tcl   ideal netlists through the flip measurement
# ============================================================================
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools flipfe.tcl]

# deck, name of its figures, flips it must hold
set cases {
    ideal_mems mems 10
    ideal_bulk bulk 400
}

if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file normalize $env(SIGNOFF_DIR)]
} else {
    set work [exec mktemp -d -t ideal_flip.XXXXXX]
}
foreach file {ideal_sshc.cir ideal_mems.sp ideal_bulk.sp} {
    file copy -force [file join $root tests cases $file] $work
}
cd $work

foreach {deck name flips} $cases {
    set log [file join $work $deck.log]
    if {[catch {exec ngspice -b $deck.sp >$log 2>@1}]} {
        puts stderr "ideal_flip: ngspice failed on $deck (see $log)"
        exit 1
    }
    try {
        set figures [flipfe::figures [flipfe::measure [flipfe::read_table [file join $work $deck.txt]]] $flips]
    } trap {FLIPFE DATA} {message} {
        puts stderr "ideal_flip: $deck: $message"
        exit 1
    }
    puts [format "fe_%s = %.6f" $name [dict get $figures fe]]
    puts [format "flips_%s = %d" $name [dict get $figures flips]]
    puts [format "order_ok_%s = %d" $name [dict get $figures order_ok]]
}
