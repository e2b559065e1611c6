# ============================================================================
# flow_figures.tcl   routed sequencer re-timed at slow and fast corners
# ============================================================================
set root  [file dirname [file dirname [file normalize [info script]]]]
set work  [file join $root build orfs]
if {[info exists ::env(FLOW_WORK)] && $::env(FLOW_WORK) ne ""} {
    set work $::env(FLOW_WORK)
}
set stage sky130hd/sshc_seq/base

proc require {pattern path} {
    if {[catch {open $path} channel]} {
        puts stderr "flow_figures: missing $path"
        exit 1
    }
    set text [read $channel]
    close $channel
    if {![regexp $pattern $text match value]} {
        puts stderr "flow_figures: no $pattern in $path"
        exit 1
    }
    return $value
}

if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
    puts stderr "flow_figures: PDK_ROOT is not set"
    exit 1
}
cd $work

# route and derate
set violations [require {"detailedroute__route__drc_errors":\s*(\d+)} logs/$stage/5_2_route.json]
foreach derate {{-early (0\.95)} {-late (1\.05)}} {
    require "set_timing_derate $derate" results/$stage/6_final.sdc
}
foreach file {6_final.odb 6_final.spef} {
    if {![file readable results/$stage/$file]} {
        puts stderr "flow_figures: missing results/$stage/$file"
        exit 1
    }
}

# final database at both corners
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
define_corners slow fast
read_liberty -corner slow $liberty/sky130_fd_sc_hd__ss_100C_1v60.lib
read_liberty -corner fast $liberty/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_db   results/$stage/6_final.odb
read_sdc  results/$stage/6_final.sdc
read_spef results/$stage/6_final.spef

set figures [list route_violations $violations]
foreach {type min_max corner} {setup -max slow hold -min slow setup -max fast hold -min fast} {
    set slack [sta::worst_slack $min_max -corner $corner]
    if {$slack > 1e29} {
        puts stderr "flow_figures: no $type path at the $corner corner"
        exit 1
    }
    lappend figures ${type}_slack_${corner}_ns [format %.4f $slack]
}
foreach {name value} $figures {
    puts "$name = $value"
}
