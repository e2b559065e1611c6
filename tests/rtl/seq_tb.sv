// ============================================================================
// seq_tb.sv   self-checking Icarus bench of the sequencer RTL
// ============================================================================
`timescale 1ns / 1ps
`default_nettype none

module seq_tb;
  reg  clk = 1'b0, en = 1'b0, range_sel = 1'b0, cond = 1'b0, pol = 1'b1, ok = 1'b1;
  wire phi_p, phi_0, phi_n, sr, flip;
  integer passed = 0, failed = 0;

  sshc_seq dut (.CLK(clk), .EN(en), .RANGE(range_sel), .COND(cond), .POL(pol), .VDDL_OK(ok),
                .RESTART(1'b0), .PHI_P(phi_p), .PHI_0(phi_0), .PHI_N(phi_n), .SR(sr), .FLIP(flip));

  always #250 clk = ~clk;     // 2 MHz

  // ---- monitor -------------------------------------------------------------------------
  reg [8*8-1:0] order;        // phase letters in order of rising edges
  integer flips, overlaps, sr_lead_bad, sr_gap_bad;
  realtime sr_rise, first_phase, last_phase_fall;

  function automatic [7:0] letter(input p, input z, input n);
    letter = p ? "p" : z ? "0" : "n";
  endfunction

  always @(posedge flip) flips = flips + 1;
  always @(posedge phi_p or posedge phi_0 or posedge phi_n) begin
    order = {order[8*7-1:0], letter(phi_p, phi_0, phi_n)};
    if (first_phase == 0) first_phase = $realtime;
  end
  always @(negedge phi_p or negedge phi_0 or negedge phi_n) last_phase_fall = $realtime;
  always @(posedge sr) sr_rise = $realtime;
  always @(negedge sr) if ($realtime - last_phase_fall < 400) sr_gap_bad = sr_gap_bad + 1;
  always @(phi_p or phi_0 or phi_n) if (phi_p + phi_0 + phi_n > 1) overlaps = overlaps + 1;
  always @(posedge flip) if (!(phi_p | phi_0 | phi_n) && sr) sr_lead_bad = sr_lead_bad + 1;

  task automatic clear;
    order = 0; flips = 0; overlaps = 0; sr_lead_bad = 0; sr_gap_bad = 0;
    sr_rise = 0; first_phase = 0; last_phase_fall = 0;
  endtask

  task automatic check(input [8*32-1:0] name, input ok_cond);
    if (ok_cond) passed = passed + 1;
    else begin
      failed = failed + 1;
      $display("FAIL %0s: flips %0d order %0s overlaps %0d", name, flips, order, overlaps);
    end
  endtask

  // one conduction: COND high for high_ns, then the crossing
  task automatic conduct(input real high_ns);
    #(high_ns) cond = 1'b1;
  endtask

  // ---- cases ---------------------------------------------------------------------------
  initial begin
    #1000 en = 1'b1;
    #1733;

    // MEMS, both polarities
    clear; pol = 1'b1; cond = 1'b1; #20000 cond = 1'b0; #6000;
    check("mems pol 1", flips == 1 && order[23:0] == "p0n" && overlaps == 0 && !sr);
    clear; pol = 1'b0; #3100 cond = 1'b1; #20000 cond = 1'b0; #6000;
    check("mems pol 0", flips == 1 && order[23:0] == "n0p" && overlaps == 0);

    // bulk: SR leads the first phase by a clock and stays through the last gap
    clear; range_sel = 1'b1; pol = 1'b1; #1170 cond = 1'b1; #30000 cond = 1'b0; #60000;
    check("bulk pol 1", flips == 1 && order[23:0] == "p0n" && overlaps == 0);
    check("bulk sr lead", first_phase - sr_rise >= 400 && sr_gap_bad == 0 && !sr);
    range_sel = 1'b0;

    // COND shorter than blanking: no arming, no flip
    clear; #2000 cond = 1'b1; #4000 cond = 1'b0; #30000;
    check("short conduction", flips == 0);

    // dip inside blanking restarts it; one flip at the real crossing
    clear; pol = 1'b1; cond = 1'b1; #3000 cond = 1'b0; #700 cond = 1'b1; #6500;
    check("dip: not armed yet", flips == 0 && dut.state != 4'd2);
    #15000 cond = 1'b0; #6000;
    check("dip: one flip", flips == 1 && order[23:0] == "p0n");

    // a COND pulse of 1.2 us leaves no half-set synchroniser behind
    clear; #2210 cond = 1'b1; #1200 cond = 1'b0; #3000;
    check("runt: synchroniser flushed", !dut.sync1 && !dut.sync2);
    cond = 1'b1; #20000 cond = 1'b0; #6000;
    check("runt: then one flip", flips == 1 && order[23:0] == "p0n" && overlaps == 0);

    // COND low 300 ns before the arming edge: IDLE with the gate closed, no flip
    clear; @(posedge clk); #100 cond = 1'b1; #9100 cond = 1'b0; #3000;
    check("late fall: disarmed", flips == 0 && dut.state == 4'd0 && !dut.u_icg.GATE);

    // the same fall back high before that edge: blanking again, one flip at the crossing
    clear; @(posedge clk); #100 cond = 1'b1; #9100 cond = 1'b0; #200 cond = 1'b1; #20000;
    check("late dip: no flip yet", flips == 0 && dut.state == 4'd2);
    cond = 1'b0; #6000;
    check("late dip: one flip", flips == 1 && order[23:0] == "p0n" && overlaps == 0);

    // EN dropped mid-flip clears every output at once
    clear; cond = 1'b1; #20000 cond = 1'b0; #1300 en = 1'b0; #10;
    check("en drop", !(phi_p | phi_0 | phi_n | sr | flip));
    #2000 en = 1'b1; #3000;

    // VDDL_OK dropped: the same
    clear; range_sel = 1'b1; cond = 1'b1; #30000 cond = 1'b0; #5000 ok = 1'b0; #10;
    check("vddl_ok drop", !(phi_p | phi_0 | phi_n | sr | flip));

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end
endmodule

`default_nettype wire
