# ============================================================================
# reset.tcl   Icarus reset test of the sequencer
# ============================================================================
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root tests rtl icarus.tcl]

set work [icarus::work $root reset $argv]
set image [icarus::compile reset $work reset_tb [list [file join $root rtl sshc_seq.sv] \
               [file join $root tests rtl reset_tb.sv]]]
set log [file join $work reset_tb.log]
set text [icarus::run reset $image $log]

# figures
foreach name {unknown_at_start checked_outputs unknown_outputs} {
    set figure($name) [icarus::figure reset $text $name $log]
}
if {$figure(checked_outputs) == 0} {
    icarus::fail reset "no output was checked"
}
# A bench whose outputs start known proves nothing about reset.
if {$figure(unknown_at_start) == 0} {
    icarus::fail reset "no output was unknown before reset"
}
foreach line [split $text \n] {
    if {[regexp { (held|released): } $line]} {
        puts stderr $line
    }
}
puts "unknown_outputs = $figure(unknown_outputs)"
puts "checked_outputs = $figure(checked_outputs)"
