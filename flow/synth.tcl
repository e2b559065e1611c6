# ============================================================================
# synth.tcl   sequencer synthesis to sky130_fd_sc_hd, for yosys -c
# ============================================================================
yosys -import

if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
    puts stderr "synth.tcl: PDK_ROOT is not set"
    exit 1
}
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
if {![file readable $liberty]} {
    puts stderr "synth.tcl: no Liberty at $liberty"
    exit 1
}

# Power-gating and isolation cells are kept out of plain logic.
set dont_use {-dont_use *lpflow* -dont_use *probe*}

read_liberty -lib $liberty
read_slang --top sshc_seq rtl/sky130_cells.svh rtl/sshc_seq.sv
hierarchy -check -top sshc_seq
synth -top sshc_seq -flatten
dfflibmap -liberty $liberty {*}$dont_use
abc -liberty $liberty {*}$dont_use
setundef -zero
splitnets -ports
opt_clean -purge
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
insbuf -buf sky130_fd_sc_hd__buf_1 A X
opt_clean -purge
check -assert
tee -o build/seq/stat.txt stat -liberty $liberty
write_verilog -noattr build/seq/sshc_seq.v
write_json build/seq/sshc_seq.json
