# ============================================================================
# logic_bench.tcl   sequencer logic bench with the real-number model
# ============================================================================
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root tests rtl icarus.tcl]

set work [icarus::work $root logic_bench $argv]
set params [file join $root tests cases logic_bench.par]
if {![file readable $params]} { icarus::fail logic_bench "missing $params" }
set image [icarus::compile logic_bench $work logic_tb [list [file join $root rtl sshc_seq.sv] \
               [file join $root model sshc_afe_rn.sv] [file join $root tests rtl logic_tb.sv]]]

# runs
# The model's range is fixed for a run, so each range is a run of its own. t_stop covers
# the bench's schedule, which stops the run with a message when it is short.
set total 0
foreach {range t_stop} {mems 0.7e-3 bulk 11.5e-3} {
    set log [file join $work logic_$range.log]
    set text [icarus::run logic_bench $image $log +range=$range +params=$params +t_stop=$t_stop \
                  +record=[file join $work logic_$range.rec]]
    incr total [icarus::figure logic_bench $text failures $log]
    foreach line [split $text \n] {
        if {[regexp {^(case |FAIL |  flip |  phase |watchdog)} $line]} {
            puts "$range: $line"
        }
    }
}
puts "failures = $total"
