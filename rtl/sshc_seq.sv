// Hakos one-stage SSHC sequencer (VDDL domain, sky130_fd_sc_hd).
//
// Sequence (architecture, section 4):
//   IDLE  : clock gated off. COND high opens the gate (wake).
//   BLANK : blanking count from COND's rise (4 clocks MEMS, 32 bulk); a COND fall in here is ignored.
//   ARMED : gate closed again; the next COND fall (I_P zero crossing) is caught by a flop clocked on
//           COND's falling edge, which raises FLIP at once and wakes the gate.
//   P1 G1 P2 G2 P3 G3 : the flip. POL = 1: phi_p, phi_0, phi_n; POL = 0: phi_n, phi_0, phi_p.
//           Phase width 1 clock (MEMS) or 16 clocks (bulk); every gap 1 clock. FLIP stays high to the
//           end of G3 so that SPASS cannot turn on while a phase switch is still closing.
// Start synchroniser (second review, case 2): an asynchronous wake can clip the first gated clock, so
// the first gated clocks advance only the two-flop synchroniser sync1/sync2; the state, POL and RANGE
// flops hold (their enables are low) until sync2 is set, and wake stays asserted until then.
// Reset: asynchronous, rst_n = EN & VDDL_OK. Unused state codes decode to IDLE.
// RESTART is the restart timer's wake (design review R2); the timer is not built yet and the top ties
// the input low.
`timescale 1ns / 1ps
`default_nettype none

module sshc_seq (
    input  wire CLK,       // free-running 2 MHz clock; only the clock gate sees it
    input  wire EN,        // 1 = flips on
    input  wire RANGE,     // 0 = MEMS, 1 = bulk
    input  wire COND,      // 1 while SPASS conducts (down-shifted from the ZC comparator)
    input  wire POL,       // 1 when VP > VN (down-shifted)
    input  wire VDDL_OK,   // VDDL-good detector, down-shifted
    input  wire RESTART,   // restart timer wake (tied low until the timer is built)
    output wire PHI_P,
    output wire PHI_0,
    output wire PHI_N,
    output wire SR,        // range switch: closed through a whole flip in bulk only
    output wire FLIP       // holds SPASS off and masks COND through the flip
);
  localparam logic [2:0] IDLE = 3'd0, BLANK = 3'd1, ARMED = 3'd2, P1 = 3'd3, G1 = 3'd4,
                         P2 = 3'd5, G2 = 3'd6, P3 = 3'd7;
  // G3 shares the code of IDLE's neighbour: it is P3 with cnt_last reached and 'tail' set.

  wire rst_n = EN & VDDL_OK;

  logic [2:0] state;
  logic       tail;        // G3: last gap, all phases off, FLIP still high
  logic [4:0] cnt;
  logic       pol_l, range_l;
  logic       sync1, sync2;
  logic       idle_r, armed_r;
  logic       phi_p_r, phi_0_r, phi_n_r, sr_r, flip_r;

  // ---- asynchronous events ---------------------------------------------------------
  // The armed COND fall. The flop is held in reset except while ARMED (armed_r is a flop
  // output, so its reset never glitches); it clears as soon as the flip leaves ARMED.
  logic ev_fall;
  wire  ev_fall_rst_n = rst_n & armed_r;
  always_ff @(negedge COND or negedge ev_fall_rst_n)
    if (!ev_fall_rst_n) ev_fall <= 1'b0;
    else                ev_fall <= 1'b1;

  // The restart timer's wake, caught the same way while idle or armed.
  logic ev_rst;
  wire  ev_rst_rst_n = rst_n & (idle_r | armed_r);
  always_ff @(posedge RESTART or negedge ev_rst_rst_n)
    if (!ev_rst_rst_n) ev_rst <= 1'b0;
    else               ev_rst <= 1'b1;

  wire trig = ev_fall | ev_rst;
  wire wake = (idle_r & COND) | trig;
  wire busy = ~idle_r & ~armed_r;

  // ---- clock gate -------------------------------------------------------------------
  wire gclk;
  sky130_fd_sc_hd__dlclkp_1 u_icg (.CLK(CLK), .GATE(wake | busy), .GCLK(gclk));

  // ---- start synchroniser -------------------------------------------------------------
  always_ff @(posedge gclk or negedge rst_n)
    if (!rst_n) begin
      sync1 <= 1'b0;
      sync2 <= 1'b0;
    end else begin
      sync1 <= wake;
      sync2 <= sync1;
    end

  // ---- state machine ------------------------------------------------------------------
  wire [4:0] width = range_l ? 5'd15 : 5'd0;    // phase width minus one
  wire [4:0] blank = RANGE ? 5'd31 : 5'd3;      // blanking count minus one (RANGE of this swing)
  logic [2:0] nstate;
  logic       ntail, npol, nrange;
  logic [4:0] ncnt;

  always_comb begin
    nstate = state;
    ntail  = tail;
    ncnt   = cnt;
    npol   = pol_l;
    nrange = range_l;
    case (state)
      IDLE: if (sync2) begin
        if (trig) begin                       // restart: flip at once
          nstate = P1; npol = POL; nrange = RANGE; ncnt = 5'd0;
        end else begin
          nstate = BLANK; ncnt = 5'd0;
        end
      end
      BLANK: if (cnt == blank) nstate = ARMED;
             else ncnt = cnt + 5'd1;
      ARMED: if (sync2) begin
        nstate = P1; npol = POL; nrange = RANGE; ncnt = 5'd0;
      end
      P1, P2, P3: if (cnt == width) begin
        ncnt = 5'd0;
        if (state == P3) begin nstate = P3; ntail = 1'b1; end
        else nstate = state + 3'd1;
      end else ncnt = cnt + 5'd1;
      G1, G2: begin nstate = state + 3'd1; ncnt = 5'd0; end
      default: nstate = IDLE;
    endcase
    if (tail) begin                           // end of G3
      nstate = IDLE; ntail = 1'b0; ncnt = 5'd0;
    end
  end

  // Outputs come straight from flops: each is the decode of the next state.
  wire in_p1 = (nstate == P1) & ~ntail;
  wire in_p2 = (nstate == P2);
  wire in_p3 = (nstate == P3) & ~ntail;
  wire in_flip = (nstate == P1) | (nstate == G1) | (nstate == P2) | (nstate == G2) | (nstate == P3);

  always_ff @(posedge gclk or negedge rst_n)
    if (!rst_n) begin
      state   <= IDLE;
      tail    <= 1'b0;
      cnt     <= 5'd0;
      pol_l   <= 1'b0;
      range_l <= 1'b0;
      idle_r  <= 1'b1;
      armed_r <= 1'b0;
      phi_p_r <= 1'b0;
      phi_0_r <= 1'b0;
      phi_n_r <= 1'b0;
      sr_r    <= 1'b0;
      flip_r  <= 1'b0;
    end else begin
      state   <= nstate;
      tail    <= ntail;
      cnt     <= ncnt;
      pol_l   <= npol;
      range_l <= nrange;
      idle_r  <= (nstate == IDLE);
      armed_r <= (nstate == ARMED);
      phi_p_r <= (in_p1 & npol) | (in_p3 & ~npol);
      phi_0_r <= in_p2;
      phi_n_r <= (in_p1 & ~npol) | (in_p3 & npol);
      sr_r    <= nrange & in_flip;
      flip_r  <= in_flip;
    end

  assign PHI_P = phi_p_r;
  assign PHI_0 = phi_0_r;
  assign PHI_N = phi_n_r;
  assign SR    = sr_r;
  // ev_fall raises FLIP at the zero crossing itself; flip_r takes over at the clock edge that
  // leaves ARMED, before ev_fall's reset (which follows armed_r) can clear it: no gap, no glitch.
  assign FLIP  = flip_r | ev_fall;
endmodule

`default_nettype wire
