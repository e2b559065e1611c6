// ============================================================================
// sshc_model.sv   real-number SSHC rectifier with the sequencer RTL
// ============================================================================
`timescale 1ns / 1ps
`default_nettype none

module sshc_model;
  logic clk = 1'b0;
  logic en;
  logic range_sel;
  wire  phi_p, phi_0, phi_n, sr, flip, cond, pol;
  int   flips = 0;

  initial begin
    string range_name;
    if (!$value$plusargs("range=%s", range_name)) $fatal(1, "no +range=mems|bulk");
    if (range_name == "bulk")      range_sel = 1'b1;
    else if (range_name == "mems") range_sel = 1'b0;
    else $fatal(1, "+range=%s: not mems or bulk", range_name);
  end

  // ---- bench clock and enable -----------------------------------------------------
  // 2 MHz, free-running: only the sequencer's own clock gate stops it. EN goes from X to 0
  // at 1 ns, because a reset held from time 0 makes no edge and leaves the flops unknown.
  always #250 clk = ~clk;
  initial begin
    en = 1'bx;
    #1    en = 1'b0;
    #1999 en = 1'b1;
  end

  // ---- blocks -----------------------------------------------------------------------
  sshc_afe_rn afe (
      .phi_p(phi_p), .phi_0(phi_0), .phi_n(phi_n), .sr(sr), .flip(flip), .bulk(range_sel),
      .cond(cond), .pol(pol));

  sshc_seq seq (
      .CLK(clk), .EN(en), .RANGE(range_sel), .COND(cond), .POL(pol), .VDDL_OK(1'b1),
      .RESTART(1'b0), .PHI_P(phi_p), .PHI_0(phi_0), .PHI_N(phi_n), .SR(sr), .FLIP(flip));

  always @(posedge flip) flips++;

  // ---- end of run -------------------------------------------------------------------
  initial begin
    wait (afe.running);
    wait (!afe.running);
    $display("flips = %0d", flips);
    $display("v_ct = %.6f", afe.v_ct);
    $finish;
  end
endmodule

`default_nettype wire
