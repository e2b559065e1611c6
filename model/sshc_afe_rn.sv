// ============================================================================
// sshc_afe_rn.sv   real-number piezo, bridge, ZC, switches and C_T
// ============================================================================
`timescale 1ns / 1ps
`default_nettype none

module sshc_afe_rn (
    input  wire  phi_p,
    input  wire  phi_0,
    input  wire  phi_n,
    input  wire  sr,
    input  wire  flip,
    input  wire  bulk,        // bench piezo and C_T: 1 = bulk range
    output logic cond,
    output logic pol
);
  // ---- bench ------------------------------------------------------------------------
  localparam real PI     = 3.14159265358979;
  localparam real R_P    = 10.0e6;
  localparam real C_X    = 470.0e-9;      // fitted on CTX in both ranges
  localparam real DT_FINE = 10.0e-9;

  real i_amp, freq, c_p, dt_coarse;
  real phase;         // of I_P at t = 0, radians (sin); the peak by default
  real v_ct0;         // C_T's start, CTA and CTX together

  // ---- block parameters ---------------------------------------------------------------
  // One 'name value' line each, written by the characterisation at this corner.
  string names [$];
  real   values [$];
  localparam int NRON = 8;
  real v_s, v_on, c_t, c_vp, v_pol;
  real i_rise, i_fall, t_rise, t_fall;
  real r_s2, r_s4, ron_vstep;
  localparam int S1 = 0, S3 = 1, S5 = 2, SR = 3;
  // Rows 0-3: on-resistance of S1, S3, S5, SR. Rows 4-9: charge that the boosted drivers of
  // S1, S5 and SR take from CTA, on and off edge in turn.
  real points [10][NRON];

  function automatic int boosted(input int driver);
    return driver == 0 ? S1 : (driver == 1 ? S5 : SR);
  endfunction

  function automatic string switch_name(input int switch_index);
    case (switch_index)
      S1:      return "s1";
      S3:      return "s3";
      S5:      return "s5";
      default: return "sr";
    endcase
  endfunction

  function automatic real param(input string key);
    foreach (names[k]) if (names[k] == key) return values[k];
    $fatal(1, "parameter %s missing", key);
    return 0.0;
  endfunction

  task automatic read_params;
    string path, key;
    int    fd, items;
    real   value;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "no parameter file: run with +params=FILE");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cannot open parameter file %s", path);
    while (!$feof(fd)) begin
      items = $fscanf(fd, "%s %f\n", key, value);
      if (items == -1) break;
      if (items != 2) $fatal(1, "%s: bad line near '%s'", path, key);
      names.push_back(key);
      values.push_back(value);
    end
    $fclose(fd);

    v_s       = param("v_s");
    v_on      = param("v_on");
    c_t       = param("c_t");
    c_vp      = param("c_vp");
    v_pol     = param("v_pol");
    i_rise    = param("i_cond_rise");
    i_fall    = param("i_cond_fall");
    t_rise    = param("t_cond_rise");
    t_fall    = param("t_cond_fall");
    r_s2      = param("s2.ron");
    r_s4      = param("s4.ron");
    ron_vstep = param("ron_vstep");
    for (int k = 0; k < NRON; k++) begin
      for (int s = 0; s < 4; s++)
        points[s][k] = param($sformatf("%s.ron.%0d", switch_name(s), k));
      for (int d = 0; d < 3; d++) begin
        points[4 + 2*d][k] = param($sformatf("%s.q_on.%0d", switch_name(boosted(d)), k));
        points[5 + 2*d][k] = param($sformatf("%s.q_off.%0d", switch_name(boosted(d)), k));
      end
    end
  endtask

  // Table row at voltage v, linear between points and held at the ends.
  function automatic real lookup(input int row, input real v);
    real x;
    int  k;
    x = v / ron_vstep;
    if (x <= 0.0) return points[row][0];
    if (x >= NRON - 1) return points[row][NRON-1];
    k = $rtoi(x);
    return points[row][k] + (points[row][k+1] - points[row][k]) * (x - k);
  endfunction

  // On-resistance at source voltage v.
  function automatic real ron(input int switch_index, input real v);
    return lookup(switch_index, v);
  endfunction

  function automatic real min2(input real a, input real b);
    return a < b ? a : b;
  endfunction

  // ---- state ------------------------------------------------------------------------
  // The sequencer's outputs as seen for the coming step. The loop starts after the bench's
  // reset and stops on an unknown output, because X in a step's condition gives a step of 0.
  bit  on_p, on_0, on_n, on_sr, on_flip;
  real t, h;
  real v_pt;          // VP - VN
  real v_ct;          // CTA, the 100 pF bank
  real v_cx;          // CTX, the external capacitor
  real i_c;           // SPASS current into V_S
  bit  zc_on;         // comparator state before its delay
  real cond_due;      // time of the pending COND edge, or -1
  bit  cond_next;

  // Charge that a boosted driver takes from CTA at one edge of its switch. With SR closed
  // it comes from CTA and CTX together.
  task automatic boost_edge(input int driver, input bit turn_on);
    real q;
    q = lookup(4 + 2*driver + (turn_on ? 0 : 1), v_ct);
    if (on_sr && driver != 2) begin
      v_ct = v_ct - q / (c_t + C_X);
      v_cx = v_cx - q / (c_t + C_X);
    end else
      v_ct = v_ct - q / c_t;
  endtask

  // Charge sharing through r for a step h: the charge-weighted mean holds and the
  // difference decays with tau = r c1 c2 / (c1 + c2), exact for any step.
  task automatic share(inout real v1, input real c1, inout real v2, input real c2,
                       input real r, input real step);
    real mean, diff;
    mean = (c1 * v1 + c2 * v2) / (c1 + c2);
    diff = (v1 - v2) * $exp(-step * (c1 + c2) / (r * c1 * c2));
    v1   = mean + diff * c2 / (c1 + c2);
    v2   = mean - diff * c1 / (c1 + c2);
  endtask

  // Terminal voltages: the bridge or a closed S2/S4 holds the low terminal at ground.
  function automatic real v_p_node();
    return on_n ? 0.0 : (on_p ? v_pt : (v_pt > 0.0 ? v_pt : 0.0));
  endfunction
  function automatic real v_n_node();
    return on_p ? 0.0 : (on_n ? -v_pt : (v_pt < 0.0 ? -v_pt : 0.0));
  endfunction

  // Transfer phase: phi_p joins VP to CTA (sign 1), phi_n joins VN (sign -1), the other
  // terminal grounded. With SR closed, CTA and CTX have been lumped into one node.
  task automatic transfer(input real sign, input int switch_index, input real r_ground,
                          input bit lumped, input real c_pe, input real step);
    real v_high, r_path;
    v_high = sign * v_pt;
    r_path = ron(switch_index, min2(v_high, v_ct)) + r_ground + (lumped ? ron(SR, v_ct) : 0.0);
    share(v_high, c_pe, v_ct, lumped ? c_t + C_X : c_t, r_path, step);
    if (lumped) v_cx = v_ct;
    v_pt = sign * v_high;
  endtask

  // ---- one step ---------------------------------------------------------------------
  task automatic advance(input real step);
    real c_pe, i_mid, d, v_lim, v_new, v_t, i_old;
    bit  lumped;
    c_pe  = c_p + c_vp;
    i_mid = i_amp * $sin(2.0 * PI * freq * (t + 0.5 * step) + phase);
    i_old = i_c;
    i_c   = 0.0;

    if (!(on_p | on_0 | on_n)) begin
      // piezo alone, then the bridge and SPASS clamp into V_S unless FLIP holds SPASS off
      d     = $exp(-step / (R_P * c_pe));
      v_new = v_pt * d + i_mid * R_P * (1.0 - d);
      v_lim = v_s + v_on;
      if (!on_flip && (v_new > v_lim || v_new < -v_lim)) begin
        i_c   = c_pe * ((v_new > 0.0 ? v_new : -v_new) - v_lim) / step;
        v_new = v_new > 0.0 ? v_lim : -v_lim;
      end
      v_pt = v_new;
    end else begin
      v_pt = v_pt + i_mid * step / c_pe;
    end

    // SR in series joins CTA to CTX. Its own time constant (tens of ns on the bank) is far
    // below the phase's, so with a phase on the two are lumped behind S1 + SR + S2.
    lumped = on_sr && (on_p || on_n);
    if (lumped) begin
      v_t  = (c_t * v_ct + C_X * v_cx) / (c_t + C_X);
      v_ct = v_t;
      v_cx = v_t;
    end

    if (on_p) transfer(1.0, S1, r_s2, lumped, c_pe, step);
    if (on_n) transfer(-1.0, S5, r_s4, lumped, c_pe, step);
    if (on_0)
      v_pt = v_pt * $exp(-step / (ron(S3, 0.0) * c_pe));
    if (on_sr && !lumped)
      share(v_ct, c_t, v_cx, C_X, ron(SR, min2(v_ct, v_cx)), step);

    // ZC: hysteresis on SPASS current, COND after the comparator's delay. The crossing is
    // placed inside the step by interpolation of the current.
    if (!zc_on && i_c > i_rise) begin
      zc_on     = 1'b1;
      cond_next = 1'b1;
      cond_due  = t + step * (i_rise - i_old) / (i_c - i_old) + t_rise;
    end else if (zc_on && i_c < i_fall) begin
      zc_on     = 1'b0;
      cond_next = 1'b0;
      cond_due  = t + step * (i_old - i_fall) / (i_old - i_c) + t_fall;
    end
  endtask

  // ---- record for the flip-efficiency measurement -------------------------------------
  // A closed switch's gate is written at V_S above its lower channel terminal, an open one at 0.
  int  record_fd;
  real record_from;

  task automatic write_record;
    real vp, vn;
    vp = v_p_node();
    vn = v_n_node();
    $fdisplay(record_fd, "%.9e %.6e %.6e %.6e %.4e %.4e %.4e %.4e %.4e %.6e", t, vp, vn, v_ct,
              on_p ? min2(vp, v_ct) + v_s : 0.0, on_p ? v_s : 0.0,
              on_0 ? min2(vp, vn) + v_s : 0.0,
              on_n ? v_s : 0.0, on_n ? min2(vn, v_ct) + v_s : 0.0, v_s);
  endtask

  // ---- analog loop --------------------------------------------------------------------
  real t_stop;
  bit  running = 1'b0;
  bit  busy, was_busy = 1'b0, first_line = 1'b1;
  bit  was_p = 1'b0, was_n = 1'b0, was_sr = 1'b0;

  initial begin
    string record_path;
    read_params();
    cond = 1'b0;
    pol  = 1'b1;
    #5;                      // after the bench's reset edge
    if (bulk) begin
      i_amp = 17.7e-6; freq = 200.0;  c_p = 4.7e-9; dt_coarse = 1.0e-6;
    end else begin
      i_amp = 18.8e-6; freq = 10.0e3; c_p = 100.0e-12; dt_coarse = 100.0e-9;
    end
    if (!$value$plusargs("t_stop=%f", t_stop)) $fatal(1, "no +t_stop=SECONDS");
    if (!$value$plusargs("phase_deg=%f", phase)) phase = 90.0;
    phase = phase * PI / 180.0;
    if (!$value$plusargs("v_ct0=%f", v_ct0)) v_ct0 = 0.0;
    if (!$value$plusargs("record_from=%f", record_from)) record_from = 0.0;
    if (!$value$plusargs("record=%s", record_path)) $fatal(1, "no +record=FILE");
    record_fd = $fopen(record_path, "w");
    if (record_fd == 0) $fatal(1, "cannot write %s", record_path);
    $fdisplay(record_fd, "time vp vn cta g1 g2 g3 g4 g5 vs");

    // conducting start, C_T empty unless preset, as the transistor benches start
    v_pt     = v_s + v_on;
    v_ct     = v_ct0;
    v_cx     = v_ct0;
    zc_on    = 1'b0;
    cond_due = -1.0;
    running  = 1'b1;

    forever begin
      t = $realtime;
      t = t * 1.0e-9;
      if (cond_due >= 0.0 && t >= cond_due - 1.0e-13) begin
        cond     = cond_next;
        cond_due = -1.0;
        #0.001;              // the sequencer answers a COND edge at once (FLIP)
        t = $realtime;
        t = t * 1.0e-9;
      end
      pol = v_pt > v_pol;
      if (t >= t_stop) break;

      on_p    = phi_p !== 1'b0;
      on_0    = phi_0 !== 1'b0;
      on_n    = phi_n !== 1'b0;
      on_sr   = sr !== 1'b0;
      on_flip = flip !== 1'b0;
      // one net at a time: Icarus reports a concatenation of nets as unknown
      if ($isunknown(phi_p) || $isunknown(phi_0) || $isunknown(phi_n) || $isunknown(sr)
          || $isunknown(flip))
        $fatal(1, "sequencer output unknown at %.3e s", t);

      if (on_p != was_p)   boost_edge(0, on_p);
      if (on_n != was_n)   boost_edge(1, on_n);
      if (on_sr != was_sr) boost_edge(2, on_sr);
      was_p  = on_p;
      was_n  = on_n;
      was_sr = on_sr;

      h = (on_p | on_0 | on_n | on_sr | on_flip) ? DT_FINE : dt_coarse;
      if (cond_due >= 0.0 && t + h > cond_due) h = cond_due - t;
      if (h < 1.0e-12) h = 1.0e-12;
      // Between flips only the coarse steps next to a flip are written: the measurement
      // needs V_PT and the gates around each phase edge, not the conduction between.
      busy = on_p | on_0 | on_n | on_sr | on_flip;
      if (t >= record_from && (busy || was_busy || first_line)) begin
        write_record();
        first_line = 1'b0;
      end
      was_busy = busy;
      advance(h);
      #(h * 1.0e9);
    end
    write_record();
    $fclose(record_fd);
    running = 1'b0;
  end
endmodule

`default_nettype wire
