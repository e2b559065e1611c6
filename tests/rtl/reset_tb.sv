// ============================================================================
// reset_tb.sv   sequencer outputs after reset from unknown state
// ============================================================================
`timescale 1ns / 1ps
`default_nettype none

// One sequencer, its inputs unknown from time 0 until reset is asserted.
module reset_case #(
    parameter string NAME     = "",
    parameter bit    BY_EN    = 1'b1,    // 1: EN resets, 0: VDDL_OK resets
    parameter int    CLOCKING = 0        // 0 running, 1 stopped low, 2 stopped high, 3 unknown
) (
    output int unknown,
    output int checked,
    output int at_start
);
  reg  clk = 1'bx, en = 1'bx, range_sel = 1'bx, cond = 1'bx, pol = 1'bx, ok = 1'bx, restart = 1'bx;
  wire phi_p, phi_0, phi_n, sr, flip;

  sshc_seq dut (.CLK(clk), .EN(en), .RANGE(range_sel), .COND(cond), .POL(pol), .VDDL_OK(ok),
                .RESTART(restart), .PHI_P(phi_p), .PHI_0(phi_0), .PHI_N(phi_n), .SR(sr),
                .FLIP(flip));

  // ---- clock ---------------------------------------------------------------------------
  // The clock stays unknown until the reset input falls, like every other input. An unknown
  // clock (case 3) starts running only as reset is released.
  task automatic run_clock;
    clk = 1'b0;
    forever #250 clk = ~clk;
  endtask

  initial begin
    #100;
    case (CLOCKING)
      0: run_clock();
      1: clk = 1'b0;
      2: clk = 1'b1;
      3: begin
        #2300;
        run_clock();
      end
    endcase
  end

  // ---- check on single nets -------------------------------------------------------------
  task automatic check_net(input string point, input string net, input logic value);
    checked++;
    if (value !== 1'b0 && value !== 1'b1) begin
      unknown++;
      $display("%s %s: %s is %b", NAME, point, net, value);
    end
  endtask

  task automatic check_outputs(input string point);
    check_net(point, "PHI_P", phi_p);
    check_net(point, "PHI_0", phi_0);
    check_net(point, "PHI_N", phi_n);
    check_net(point, "SR",    sr);
    check_net(point, "FLIP",  flip);
  endtask

  // ---- stimulus ------------------------------------------------------------------------
  initial begin
    unknown  = 0;
    checked  = 0;
    at_start = 0;

    // Outputs before reset, which must be unknown for the test to mean anything.
    #50;
    at_start = (phi_p !== 1'b0 && phi_p !== 1'b1) + (phi_0 !== 1'b0 && phi_0 !== 1'b1) +
               (phi_n !== 1'b0 && phi_n !== 1'b1) + (sr !== 1'b0 && sr !== 1'b1) +
               (flip !== 1'b0 && flip !== 1'b1);

    // One reset input falls while the other and all data inputs stay unknown.
    #50;
    if (BY_EN) en = 1'b0;
    else       ok = 1'b0;
    #2000;
    check_outputs("held");

    // Release with the inputs at rest, then four clock periods.
    range_sel = 1'b0;
    cond      = 1'b0;
    pol       = 1'b1;
    restart   = 1'b0;
    if (BY_EN) ok = 1'b1;
    else       en = 1'b1;
    #300;
    if (BY_EN) en = 1'b1;
    else       ok = 1'b1;
    #2000;
    check_outputs("released");
  end
endmodule

module reset_tb;
  int unknown  [8];
  int checked  [8];
  int at_start [8];

  reset_case #(.NAME("en_low clk_running"),        .BY_EN(1'b1), .CLOCKING(0)) case0 (unknown[0], checked[0], at_start[0]);
  reset_case #(.NAME("en_low clk_stopped_low"),    .BY_EN(1'b1), .CLOCKING(1)) case1 (unknown[1], checked[1], at_start[1]);
  reset_case #(.NAME("en_low clk_stopped_high"),   .BY_EN(1'b1), .CLOCKING(2)) case2 (unknown[2], checked[2], at_start[2]);
  reset_case #(.NAME("en_low clk_unknown"),        .BY_EN(1'b1), .CLOCKING(3)) case3 (unknown[3], checked[3], at_start[3]);
  reset_case #(.NAME("vddl_low clk_running"),      .BY_EN(1'b0), .CLOCKING(0)) case4 (unknown[4], checked[4], at_start[4]);
  reset_case #(.NAME("vddl_low clk_stopped_low"),  .BY_EN(1'b0), .CLOCKING(1)) case5 (unknown[5], checked[5], at_start[5]);
  reset_case #(.NAME("vddl_low clk_stopped_high"), .BY_EN(1'b0), .CLOCKING(2)) case6 (unknown[6], checked[6], at_start[6]);
  reset_case #(.NAME("vddl_low clk_unknown"),      .BY_EN(1'b0), .CLOCKING(3)) case7 (unknown[7], checked[7], at_start[7]);

  initial begin
    int unknown_total, checked_total, start_total;
    #5000;
    unknown_total = 0;
    checked_total = 0;
    start_total   = 0;
    foreach (unknown[i]) begin
      unknown_total += unknown[i];
      checked_total += checked[i];
      start_total   += at_start[i];
    end
    $display("unknown_at_start = %0d", start_total);
    $display("checked_outputs = %0d", checked_total);
    $display("unknown_outputs = %0d", unknown_total);
    $finish;
  end
endmodule

`default_nettype wire
