# ============================================================================
# sta_hold.tcl   synthesised sequencer, gated-clock hold and setup
# ============================================================================
if {![info exists env(PDK_ROOT)]} { puts stderr "sta_hold.tcl: PDK_ROOT is not set"; exit 1 }
set liberty $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# The gated clock is propagated through u_icg with no clock tree: one gate drives every flop.
define_corners ss tt ff
read_liberty -corner ss $liberty/sky130_fd_sc_hd__ss_n40C_1v60.lib
read_liberty -corner tt $liberty/sky130_fd_sc_hd__tt_025C_1v80.lib
read_liberty -corner ff $liberty/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_verilog build/seq/sshc_seq.v
link_design sshc_seq
read_sdc flow/sshc_seq.sdc
set_propagated_clock [all_clocks]

foreach corner {ss tt ff} {
  foreach {type min_max} {setup -max hold -min} {
    set slack [sta::worst_slack $min_max -corner $corner]
    if {$slack > 1e29} { puts stderr "no $type path at $corner"; exit 1 }
    puts [format "%s_slack_%s_ns = %.4f" $type $corner $slack]
  }
}
report_checks -path_delay min -corner ss -format full_clock_expanded -digits 3
