// ============================================================================
// sky130_cells.svh   port list of the kit clock gate
// ============================================================================
// Port declaration of the one kit cell that the sequencer instantiates by name (the clock gate),
// as the kit's Liberty and SPICE give it, so that the RTL elaborates alone. Synthesis keeps it a
// black box; simulation takes the kit's own model instead.
`ifndef SSHC_KIT_CELLS
`define SSHC_KIT_CELLS
(* blackbox *)
module sky130_fd_sc_hd__dlclkp_1 (input wire CLK, input wire GATE, output wire GCLK);
endmodule
`endif
