// ============================================================================
// sshc_seq_cosim3.sv   three sequencers behind one d_cosim instance
// ============================================================================
`timescale 1ns / 1ps
`default_nettype none

// Icarus runs once in an ngspice process, so a bench that needs several sequencers
// takes them all from this one instance. Copy 2 holds the leftmost bits.
module sshc_seq_cosim3 (
    input  wire [20:0] in,     // per copy {CLK, EN, RANGE, COND, POL, VDDL_OK, RESTART}
    output wire [14:0] out     // per copy {PHI_P, PHI_0, PHI_N, SR, FLIP}
);
  genvar k;
  generate
    for (k = 0; k < 3; k = k + 1) begin : copy
      sshc_seq seq (
          .CLK(in[7*k+6]), .EN(in[7*k+5]), .RANGE(in[7*k+4]), .COND(in[7*k+3]),
          .POL(in[7*k+2]), .VDDL_OK(in[7*k+1]), .RESTART(in[7*k]),
          .PHI_P(out[5*k+4]), .PHI_0(out[5*k+3]), .PHI_N(out[5*k+2]), .SR(out[5*k+1]),
          .FLIP(out[5*k]));
    end
  endgenerate
endmodule

`default_nettype wire
