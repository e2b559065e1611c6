// ============================================================================
// sshc_seq_cosim.sv   sequencer with vector ports for ngspice d_cosim
// ============================================================================
`timescale 1ns / 1ps
`default_nettype none

// d_cosim connects one input and one output vector, from the left index.
module sshc_seq_cosim (
    input  wire [6:0] in,      // {CLK, EN, RANGE, COND, POL, VDDL_OK, RESTART}
    output wire [4:0] out      // {PHI_P, PHI_0, PHI_N, SR, FLIP}
);
  sshc_seq seq (
      .CLK(in[6]), .EN(in[5]), .RANGE(in[4]), .COND(in[3]), .POL(in[2]), .VDDL_OK(in[1]),
      .RESTART(in[0]),
      .PHI_P(out[4]), .PHI_0(out[3]), .PHI_N(out[2]), .SR(out[1]), .FLIP(out[0]));
endmodule

`default_nettype wire
