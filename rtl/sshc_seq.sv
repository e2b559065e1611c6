// ============================================================================
// sshc_seq.sv   SSHC flip sequencer, gated clock, VDDL domain
// ============================================================================
`timescale 1ns / 1ps
`default_nettype none

module sshc_seq (
    input  wire CLK,
    input  wire EN,
    input  wire RANGE,     // 0 = MEMS, 1 = bulk
    input  wire COND,
    input  wire POL,       // 1 when VP > VN
    input  wire VDDL_OK,
    input  wire RESTART,   // restart timer wake, V_S domain, down-shifted
    output wire PHI_P,
    output wire PHI_0,
    output wire PHI_N,
    output wire SR,
    output wire FLIP
);
  localparam logic [3:0] IDLE  = 4'd0, BLANK = 4'd1, ARMED = 4'd2, PRE = 4'd3,
                         P1    = 4'd4, G1    = 4'd5, P2    = 4'd6, G2  = 4'd7,
                         P3    = 4'd8, G3    = 4'd9;

  wire rst_n = EN & VDDL_OK;

  logic [3:0] state;
  logic [4:0] cnt;
  logic       pol_l, range_l;
  logic       sync1, sync2;
  logic       cond1, cond2, cond3;
  logic       idle_r, armed_r, watch_r;
  logic       phi_p_r, phi_0_r, phi_n_r, sr_r, flip_r;

  // ---- asynchronous events ---------------------------------------------------------
  // The armed COND fall raises FLIP at the crossing itself. armed_r is a flop output,
  // so the flop's reset never glitches; it clears once the flip has left ARMED.
  logic ev_fall;
  wire  ev_fall_rst_n = rst_n & armed_r;
  always_ff @(negedge COND or negedge ev_fall_rst_n)
    if (!ev_fall_rst_n) ev_fall <= 1'b0;
    else                ev_fall <= 1'b1;

  // A second flop catches every COND fall from three clocks before the end of blanking until
  // the state leaves ARMED, and only wakes the clock. cond2 sees COND two clocks late, so
  // without it a fall in the last two clocks of blanking would arm with COND already low. A
  // fall at the arming edge itself ends in IDLE, or in a flip at once if ev_fall caught it.
  logic ev_late;
  wire  ev_late_rst_n = rst_n & watch_r;
  always_ff @(negedge COND or negedge ev_late_rst_n)
    if (!ev_late_rst_n) ev_late <= 1'b0;
    else                ev_late <= 1'b1;

  logic ev_rst;
  wire  ev_rst_rst_n = rst_n & (idle_r | armed_r);
  always_ff @(posedge RESTART or negedge ev_rst_rst_n)
    if (!ev_rst_rst_n) ev_rst <= 1'b0;
    else               ev_rst <= 1'b1;

  wire trig = ev_fall | ev_rst;
  // A late fall with no flip behind it wakes ARMED only to leave it for IDLE. The
  // synchroniser is cleared on the way, or IDLE would take its last wake as a new rise.
  wire disarm = armed_r & sync2 & ~trig;
  wire wake = (idle_r & COND) | trig | (armed_r & ev_late);
  wire busy = ~idle_r & ~armed_r;

  // ---- clock gate --------------------------------------------------------------------
  // A COND pulse shorter than two clocks would otherwise close the gate with the start
  // synchroniser half set, and the next wake would move the state on a clipped first clock.
  wire flushing = idle_r & (sync1 | sync2);
  wire gate_en = wake | busy | flushing;
  wire gclk;
  sky130_fd_sc_hd__dlclkp_1 u_icg (.CLK(CLK), .GATE(gate_en), .GCLK(gclk));

  // ---- start synchroniser and COND sampling --------------------------------------------
  always_ff @(posedge gclk or negedge rst_n)
    if (!rst_n) begin
      sync1 <= 1'b0;
      sync2 <= 1'b0;
      cond1 <= 1'b0;
      cond2 <= 1'b0;
      cond3 <= 1'b0;
    end else begin
      sync1 <= wake & ~disarm;
      sync2 <= sync1 & ~disarm;
      cond1 <= COND;
      cond2 <= cond1;
      cond3 <= cond2;
    end

  // ---- state machine -----------------------------------------------------------------
  // POL and RANGE are latched on the clock that leaves ARMED, two to three clocks after the
  // armed COND fall. V_PT can't change sign before the flip, so the late sample is safe.
  wire [4:0] width   = range_l ? 5'd15 : 5'd0;    // phase width minus one
  wire [4:0] blank   = RANGE   ? 5'd31 : 5'd15;   // blanking minus one
  wire       cond_up = cond2 & ~cond3;

  logic [3:0] nstate;
  logic [4:0] ncnt;
  logic       npol, nrange;

  always_comb begin
    nstate = state;
    ncnt   = cnt;
    npol   = pol_l;
    nrange = range_l;
    case (state)
      // A wake with no trigger behind it is a COND rise from IDLE, which starts blanking, or a
      // late fall caught while armed, which disarms.
      IDLE, ARMED: if (sync2) begin
        ncnt = 5'd0;
        if (trig) begin
          npol   = POL;
          nrange = RANGE;
          nstate = RANGE ? PRE : P1;
        end else
          nstate = (state == IDLE) ? BLANK : IDLE;
      end
      BLANK: begin
        if (cond_up)          ncnt = 5'd0;
        else if (cnt != blank) ncnt = cnt + 5'd1;
        else begin
          ncnt   = 5'd0;
          nstate = cond2 ? ARMED : IDLE;
        end
      end
      PRE: nstate = P1;
      P1, P2, P3: if (cnt == width) begin
        ncnt   = 5'd0;
        nstate = state + 4'd1;
      end else
        ncnt = cnt + 5'd1;
      G1, G2: nstate = state + 4'd1;
      G3: nstate = IDLE;
      default: nstate = IDLE;
    endcase
  end

  // Outputs come straight from flops, each the decode of the next state.
  wire first   = (nstate == P1);
  wire last    = (nstate == P3);
  wire late    = (nstate == BLANK) & (ncnt >= blank - 5'd2);
  wire in_flip = (nstate == PRE) | (nstate == P1) | (nstate == G1) | (nstate == P2) |
                 (nstate == G2)  | (nstate == P3) | (nstate == G3);

  always_ff @(posedge gclk or negedge rst_n)
    if (!rst_n) begin
      state   <= IDLE;
      cnt     <= 5'd0;
      pol_l   <= 1'b0;
      range_l <= 1'b0;
      idle_r  <= 1'b1;
      armed_r <= 1'b0;
      watch_r <= 1'b0;
      phi_p_r <= 1'b0;
      phi_0_r <= 1'b0;
      phi_n_r <= 1'b0;
      sr_r    <= 1'b0;
      flip_r  <= 1'b0;
    end else begin
      state   <= nstate;
      cnt     <= ncnt;
      pol_l   <= npol;
      range_l <= nrange;
      idle_r  <= (nstate == IDLE);
      armed_r <= (nstate == ARMED);
      watch_r <= late | (nstate == ARMED);
      phi_p_r <= (first & npol) | (last & ~npol);
      phi_0_r <= (nstate == P2);
      phi_n_r <= (first & ~npol) | (last & npol);
      sr_r    <= nrange & in_flip;
      flip_r  <= in_flip;
    end

  assign PHI_P = phi_p_r;
  assign PHI_0 = phi_0_r;
  assign PHI_N = phi_n_r;
  assign SR    = sr_r;
  // ev_fall holds FLIP from the crossing until flip_r takes over on the clock that leaves
  // ARMED, before ev_fall's reset (which follows armed_r) can clear it.
  assign FLIP  = flip_r | ev_fall;
endmodule

`default_nettype wire
