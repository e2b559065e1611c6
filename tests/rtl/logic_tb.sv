// ============================================================================
// logic_tb.sv   sequencer self-checking bench around the real-number model
// ============================================================================
`timescale 1ns / 1ps
`default_nettype none

module logic_tb;
  localparam realtime CLOCK = 500.0;

  // ---- stimulus layer ------------------------------------------------------------------
  // COND and POL come from the model unless forced. Every input starts unknown.
  logic clk, en, ok, range_sel, restart;
  logic cond_force, pol_force, cond_bench, pol_bench;
  logic bulk_run;
  wire  cond_model, pol_model;
  wire  cond_seq = cond_force ? cond_bench : cond_model;
  wire  pol_seq  = pol_force ? pol_bench : pol_model;
  wire  phi_p, phi_0, phi_n, sr, flip;

  sshc_afe_rn afe (
      .phi_p(phi_p), .phi_0(phi_0), .phi_n(phi_n), .sr(sr), .flip(flip), .bulk(bulk_run),
      .cond(cond_model), .pol(pol_model));

  sshc_seq dut (
      .CLK(clk), .EN(en), .RANGE(range_sel), .COND(cond_seq), .POL(pol_seq), .VDDL_OK(ok),
      .RESTART(restart), .PHI_P(phi_p), .PHI_0(phi_0), .PHI_N(phi_n), .SR(sr), .FLIP(flip));

  initial begin
    clk = 1'bx;
    #100 clk = 1'b0;
    forever #250 clk = ~clk;
  end

  // ---- bookkeeping ---------------------------------------------------------------------
  int    failures = 0;
  string case_name = "";
  int    case_failures, case_checks;
  string planned [$];
  int    cases_done = 0;
  bit    in_case = 1'b0;
  bit    reported = 1'b0;

  task automatic check(input string what, input bit good);
    case_checks++;
    if (!good) begin
      case_failures++;
      failures++;
      $display("FAIL %s: %s at %.3f us", case_name, what, $realtime / 1000.0);
    end
  endtask

  // ---- monitors ------------------------------------------------------------------------
  int      bad_flips = 0, overlaps = 0, short_gaps = 0, bad_widths = 0, stray_sr = 0;
  bit      excuse = 1'b0;
  int      flip_width = 1;
  realtime last_cond_fall = -1.0e9, last_restart_rise = -1.0e9;
  realtime phase_rise = -1.0, phase_fall = -1.0e9;
  realtime flip_at [$];
  bit      flip_pol [$];

  always @(negedge cond_seq) last_cond_fall = $realtime;
  always @(posedge restart) last_restart_rise = $realtime;

  always @(phi_p or phi_0 or phi_n)
    if (int'(phi_p === 1'b1) + int'(phi_0 === 1'b1) + int'(phi_n === 1'b1) > 1) overlaps++;

  always @(posedge phi_p or posedge phi_0 or posedge phi_n) begin
    if ($realtime - phase_fall < CLOCK - 2.0) short_gaps++;
    phase_rise = $realtime;
  end

  // A phase cut short by reset is judged by its case, not here.
  always @(negedge phi_p or negedge phi_0 or negedge phi_n) begin
    phase_fall = $realtime;
    if (phase_rise >= 0.0 && en === 1'b1 && ok === 1'b1 && !excuse) begin
      realtime width;
      width = $realtime - phase_rise;
      if (width < flip_width * CLOCK - 2.0 || width > flip_width * CLOCK + 2.0) begin
        bad_widths++;
        $display("  phase of %.1f ns at %.3f us", width, $realtime / 1000.0);
      end
    end
  end

  always @(posedge sr) if (flip !== 1'b1) stray_sr++;

  // ---- flip checker --------------------------------------------------------------------
  // Outputs are sampled on every falling clock edge while FLIP is high, half a clock
  // after the gated clock moves them.
  logic [4:0] sample [0:79];     // phi_p, phi_0, phi_n, sr, flip

  function automatic string trace(input int n);
    string text = "";
    for (int i = 0; i < n; i++) begin
      case (sample[i][4:1])
        4'b0000: text = {text, "-"};
        4'b0001: text = {text, "s"};
        4'b1000: text = {text, "p"};
        4'b1001: text = {text, "P"};
        4'b0100: text = {text, "o"};
        4'b0101: text = {text, "O"};
        4'b0010: text = {text, "n"};
        4'b0011: text = {text, "N"};
        default: text = {text, "?"};
      endcase
    end
    return text;
  endfunction

  // A COND flip raises FLIP at the fall, two or three clocks ahead of the first output. A
  // RESTART flip raises it with the first output.
  logic [3:0] expected [0:79];   // phi_p, phi_0, phi_n, sr

  function automatic string judge(input int n, input bit pol_at, input bit range_at,
                                  input bit by_restart);
    int         pre, m, w, wrong;
    logic [2:0] want;
    string      error;
    w = range_at ? 16 : 1;
    m = 0;
    if (range_at) begin
      expected[m] = 4'b0001;
      m++;
    end
    for (int k = 0; k < 3; k++) begin
      want = (k == 1) ? 3'b010 : (((k == 0) == pol_at) ? 3'b100 : 3'b001);
      for (int j = 0; j < w; j++) begin
        expected[m] = {want, range_at};
        m++;
      end
      expected[m] = {3'b000, range_at};
      m++;
    end

    pre = 0;
    while (pre < n && sample[pre][4:1] === 4'b0000) pre++;
    wrong = -1;
    for (int j = 0; j < m && pre + j < n; j++)
      if (wrong < 0 && sample[pre + j][4:1] !== expected[j]) wrong = j;

    error = "";
    if (by_restart ? pre != 0 : (pre < 2 || pre > 3))
      error = $sformatf("%0d clocks from FLIP to the first output", pre);
    else if (wrong >= 0)
      error = $sformatf("clock %0d after the first output is %b, not %b", wrong,
                        sample[pre + wrong][4:1], expected[wrong]);
    else if (n - pre < m)
      error = $sformatf("FLIP low %0d clocks early", m - (n - pre));
    else if (n - pre > m)
      error = $sformatf("FLIP high %0d clocks after the last gap", n - pre - m);
    return error;
  endfunction

  always begin : flip_check
    realtime    t0;
    bit         pol_at, range_at, v_pos, by_cond, by_restart;
    int         n;
    logic [3:0] tail;
    string      error;
    @(posedge flip);
    if (flip === 1'b1) begin
      t0 = $realtime;
      #0.001;
      by_cond    = t0 - last_cond_fall < 5.0;
      by_restart = !by_cond && t0 - last_restart_rise > 2.0 * CLOCK - 10.0
                   && t0 - last_restart_rise < 3.0 * CLOCK + 10.0;
      pol_at   = pol_seq;
      range_at = range_sel;
      v_pos    = afe.v_pt > 0.0;
      flip_width = range_at ? 16 : 1;
      n = 0;
      forever begin
        @(negedge clk);
        if (flip !== 1'b1 || n == 80) break;
        sample[n] = {phi_p, phi_0, phi_n, sr, flip};
        n++;
      end
      tail = {phi_p, phi_0, phi_n, sr};
      flip_at.push_back(t0);
      flip_pol.push_back(pol_at);
      if (!excuse) begin
        error = judge(n, pol_at, range_at, by_restart);
        if (error == "" && tail !== 4'b0000) error = "an output still high as FLIP falls";
        if (error == "" && !(by_cond || by_restart))
          error = "FLIP neither at a COND fall nor two to three clocks after a RESTART rise";
        if (error == "" && !pol_force && (afe.v_pt > 0.0) == v_pos) error = "V_PT kept its sign";
        if (error != "") begin
          bad_flips++;
          $display("  flip at %.3f us, POL %0d: %s (%s)", t0 / 1000.0, pol_at, error, trace(n));
        end
      end
    end
  end

  // ---- case frame ----------------------------------------------------------------------
  int base_flips, base_bad, base_overlaps, base_gaps, base_widths, base_stray;

  task automatic begin_case(input string name);
    case_name     = name;
    case_failures = 0;
    case_checks   = 0;
    in_case       = 1'b1;
    base_flips    = flip_at.size();
    base_bad      = bad_flips;
    base_overlaps = overlaps;
    base_gaps     = short_gaps;
    base_widths   = bad_widths;
    base_stray    = stray_sr;
  endtask

  task automatic end_case;
    check("every flip in order, widths and SR as specified", bad_flips == base_bad);
    check("never two phases at once", overlaps == base_overlaps);
    check("a clock between phases", short_gaps == base_gaps);
    check("phase widths", bad_widths == base_widths);
    check("SR only inside FLIP", stray_sr == base_stray);
    $display("case %-16s %0d of %0d checks failed", case_name, case_failures, case_checks);
    in_case = 1'b0;
    cases_done++;
  endtask

  task automatic report;
    if (!reported) begin
      reported = 1'b1;
      if (in_case) begin
        failures++;
        $display("case %-16s did not finish (%0d failed checks so far)", case_name, case_failures);
      end
      for (int k = cases_done + in_case; k < planned.size(); k++) begin
        failures++;
        $display("case %-16s not run", planned[k]);
      end
      $display("failures = %0d", failures);
      $finish;
    end
  endtask

  // ---- helpers -------------------------------------------------------------------------
  task automatic wait_until(input realtime t);
    if ($realtime < t) #(t - $realtime);
  endtask

  // COND edges go 100 ns after a rising clock edge.
  task automatic align;
    @(posedge clk);
    #100;
  endtask

  function automatic int flips_since(input int base, input realtime from, input realtime to);
    int count = 0;
    for (int j = base; j < flip_at.size(); j++)
      if (flip_at[j] >= from && flip_at[j] < to) count++;
    return count;
  endfunction

  // Zero crossings of I_P, the first a quarter period after the start.
  function automatic realtime crossing(input int k);
    return (2 * k + 1) / (4.0 * afe.freq) * 1.0e9;
  endfunction

  function automatic realtime window;
    return 0.05 / afe.freq * 1.0e9;
  endfunction

  task automatic check_low(input string point);
    check({point, ": PHI_P low"}, phi_p === 1'b0);
    check({point, ": PHI_0 low"}, phi_0 === 1'b0);
    check({point, ": PHI_N low"}, phi_n === 1'b0);
    check({point, ": SR low"},    sr === 1'b0);
    check({point, ": FLIP low"},  flip === 1'b0);
  endtask

  task automatic check_known(input string point);
    check({point, ": PHI_P known"}, phi_p === 1'b0 || phi_p === 1'b1);
    check({point, ": PHI_0 known"}, phi_0 === 1'b0 || phi_0 === 1'b1);
    check({point, ": PHI_N known"}, phi_n === 1'b0 || phi_n === 1'b1);
    check({point, ": SR known"},    sr === 1'b0 || sr === 1'b1);
    check({point, ": FLIP known"},  flip === 1'b0 || flip === 1'b1);
  endtask

  // one flip per crossing in the window, and nothing else
  task automatic check_crossings(input int first, input int last);
    for (int k = first; k <= last; k++)
      check($sformatf("one flip at crossing %0d (%.1f us)", k, crossing(k) / 1000.0),
            flips_since(base_flips, crossing(k) - window(), crossing(k) + window()) == 1);
    check($sformatf("%0d flips in all", last - first + 1), flip_at.size() - base_flips == last - first + 1);
  endtask

  // ---- cases: the model in the loop ----------------------------------------------------
  task automatic case_x_init;
    int unknown = 0;
    begin_case("x_init");
    #0.5;
    unknown = int'(phi_p !== 1'b0 && phi_p !== 1'b1) + int'(phi_0 !== 1'b0 && phi_0 !== 1'b1) +
              int'(phi_n !== 1'b0 && phi_n !== 1'b1) + int'(sr !== 1'b0 && sr !== 1'b1) +
              int'(flip !== 1'b0 && flip !== 1'b1);
    check("outputs unknown before reset", unknown > 0);
    #0.5 en = 1'b0;
    #9;
    check_known("reset, inputs unknown");
    wait_until(1400.0);
    check_known("reset held, clock running");
    check_low("reset held");
    range_sel  = bulk_run;
    restart    = 1'b0;
    ok         = 1'b1;
    cond_force = 1'b0;
    pol_force  = 1'b0;
    wait_until(2000.0);
    en = 1'b1;
    #200;
    check_known("reset released");
    end_case();
  endtask

  task automatic case_normal(input string name, input int last, input realtime finish);
    int pol_1 = 0, pol_0 = 0;
    begin_case(name);
    wait_until(finish);
    check_crossings(0, last);
    for (int j = base_flips; j < flip_at.size(); j++)
      if (flip_pol[j]) pol_1++;
      else             pol_0++;
    check("flips with POL 1", pol_1 > 0);
    check("flips with POL 0", pol_0 > 0);
    end_case();
  endtask

  // Drop one reset input in the middle of a flip, then check the next crossing.
  task automatic case_drop(input string name, input bit by_en, input int first,
                           input realtime into_phase, input bit middle_phase);
    bit stayed_low = 1'b1;
    begin_case(name);
    wait_until(crossing(first) - window());
    @(posedge flip);
    excuse = 1'b1;
    if (middle_phase) @(posedge phi_0);
    else              @(posedge phi_p or posedge phi_n);
    #(into_phase);
    check("a phase high before the drop", (phi_p | phi_0 | phi_n) === 1'b1);
    check("FLIP high before the drop", flip === 1'b1);
    if (by_en) en = 1'b0;
    else       ok = 1'b0;
    #1;
    check_low("1 ns after the drop");
    repeat (60) begin
      #50;
      if ((phi_p | phi_0 | phi_n | sr | flip) !== 1'b0) stayed_low = 1'b0;
    end
    check("outputs low while held", stayed_low);
    en     = 1'b1;
    ok     = 1'b1;
    excuse = 1'b0;
    wait_until(crossing(first + 1) + 2.0 * window());
    check_crossings(first, first + 1);
    end_case();
  endtask

  // ---- cases: COND and POL from the bench ----------------------------------------------
  task automatic take_over;
    cond_bench = 1'b0;
    pol_bench  = 1'b1;
    cond_force = 1'b1;
    pol_force  = 1'b1;
    #1 en = 1'b0;
    #1000 en = 1'b1;
    #10000;
  endtask

  task automatic case_blank_dip;
    int      base;
    realtime fall;
    begin_case("blank_dip");

    // dip inside blanking, then a fall that only the restarted count can hide
    base = flip_at.size();
    align();
    cond_bench = 1'b1;
    #5000 cond_bench = 1'b0;
    #600  cond_bench = 1'b1;
    #6500 cond_bench = 1'b0;
    #15000;
    check("no flip: blanking restarted by the second rise", flip_at.size() == base);

    // dip inside blanking, then the real crossing
    base = flip_at.size();
    align();
    cond_bench = 1'b1;
    #5000 cond_bench = 1'b0;
    #600  cond_bench = 1'b1;
    #20000;
    check("no flip at the dip", flip_at.size() == base);
    cond_bench = 1'b0;
    fall = $realtime;
    #10000;
    check("one flip at the crossing", flip_at.size() == base + 1);
    check("the flip at the fall", flips_since(base, fall, fall + 5.0) == 1);
    end_case();
  endtask

  // COND low across the end of blanking, so the count ends with COND low.
  task automatic case_post_blank_dip;
    int      base;
    realtime fall;
    begin_case("post_blank_dip");

    // not armed: a fall soon after the next rise is inside the new blanking
    base = flip_at.size();
    align();
    cond_bench = 1'b1;
    #8000 cond_bench = 1'b0;
    #2000 cond_bench = 1'b1;
    #5000 cond_bench = 1'b0;
    #15000;
    check("no flip at the dip or inside the new blanking", flip_at.size() == base);

    // the next rise arms again
    base = flip_at.size();
    align();
    cond_bench = 1'b1;
    #8000 cond_bench = 1'b0;
    #2000 cond_bench = 1'b1;
    #12000;
    check("no flip at the dip", flip_at.size() == base);
    cond_bench = 1'b0;
    fall = $realtime;
    #10000;
    check("one flip after the rearming", flip_at.size() == base + 1);
    check("the flip at the fall", flips_since(base, fall, fall + 5.0) == 1);
    end_case();
  endtask

  task automatic case_chatter;
    int      base;
    realtime fall;
    begin_case("chatter");
    base = flip_at.size();
    pol_bench = 1'b0;
    align();
    cond_bench = 1'b1;
    #12000 cond_bench = 1'b0;
    fall = $realtime;
    #300 cond_bench = 1'b1;
    #200 cond_bench = 1'b0;
    #400 cond_bench = 1'b1;
    #300 cond_bench = 1'b0;
    #800 cond_bench = 1'b1;
    #600 cond_bench = 1'b0;
    #20000;
    check("one flip", flip_at.size() == base + 1);
    check("the flip at the first fall", flips_since(base, fall, fall + 5.0) == 1);
    pol_bench = 1'b1;
    end_case();
  endtask

  task automatic case_pol_range_change;
    int base;
    begin_case("pol_range_change");

    // MEMS flip, POL 1, then POL and RANGE turned over in the first phase
    base = flip_at.size();
    pol_bench = 1'b1;
    range_sel = 1'b0;
    align();
    cond_bench = 1'b1;
    #12000 cond_bench = 1'b0;
    @(posedge phi_p);
    #100;
    pol_bench = 1'b0;
    range_sel = 1'b1;
    @(negedge flip);
    #2000;
    range_sel = 1'b0;
    #10000;
    check("one MEMS flip", flip_at.size() == base + 1);

    // bulk flip, POL 0, then both turned over as SR rises
    base = flip_at.size();
    pol_bench = 1'b0;
    range_sel = 1'b1;
    align();
    cond_bench = 1'b1;
    #25000 cond_bench = 1'b0;
    @(posedge sr);
    #100;
    pol_bench = 1'b1;
    range_sel = 1'b0;
    @(negedge flip);
    #10000;
    check("one bulk flip", flip_at.size() == base + 1);
    pol_bench = 1'b1;
    end_case();
  endtask

  task automatic case_restart_rest;
    int base;
    begin_case("restart_rest");

    // RESTART held past the flip's end
    base = flip_at.size();
    pol_bench = 1'b1;
    align();
    restart = 1'b1;
    #10000 restart = 1'b0;
    #10000;
    check("one flip, POL 1", flip_at.size() == base + 1);

    base = flip_at.size();
    pol_bench = 1'b0;
    align();
    restart = 1'b1;
    #1000 restart = 1'b0;
    #10000;
    check("one flip, POL 0", flip_at.size() == base + 1);
    pol_bench = 1'b1;
    end_case();
  endtask

  // RESTART while armed, COND falling after the flip has left ARMED
  task automatic case_restart_armed;
    int      base;
    realtime rise;
    begin_case("restart_armed");
    base = flip_at.size();
    align();
    cond_bench = 1'b1;
    #12000 restart = 1'b1;
    rise = $realtime;
    #1000 restart = 1'b0;
    #2000 cond_bench = 1'b0;
    #20000;
    check("one flip", flip_at.size() == base + 1);
    check("the flip from the RESTART rise", flips_since(base, rise, rise + 3.0 * CLOCK + 10.0) == 1);
    end_case();
  endtask

  // COND falls near the end of blanking, then a conduction with an onset dip. The arming
  // edge is 19 clocks after the clock that COND's rise follows (35 in bulk). A fall before it
  // must not arm, a fall after it flips at once, and the dip of the next conduction never flips.
  task automatic case_late_fall(input string name, input bit bulk, input realtime from,
                                input int steps, input realtime stride);
    int      base;
    realtime arming, fall, rise, offset;
    begin_case(name);
    range_sel = bulk;
    for (int j = 0; j < steps; j++) begin
      offset = from + j * stride;
      pol_bench = j % 2;
      base = flip_at.size();
      @(posedge clk);
      arming = $realtime + (bulk ? 35.0 : 19.0) * CLOCK;
      #100 cond_bench = 1'b1;
      wait_until(arming - (bulk ? 35.0 : 19.0) * CLOCK + offset);
      cond_bench = 1'b0;
      fall = $realtime;
      #(bulk ? 30000 : 5000);
      if (fall < arming - 5.0)
        check($sformatf("no flip for a fall %.0f ns before arming", arming - fall),
              flip_at.size() == base);
      else if (fall > arming + 20.0)
        check($sformatf("a flip at a fall %.0f ns after arming", fall - arming),
              flips_since(base, fall, fall + 5.0) == 1 && flip_at.size() == base + 1);
      else
        check($sformatf("at most a flip at once for a fall %.0f ns from arming", fall - arming),
              flip_at.size() == base || flips_since(base, fall, fall + 5.0) == 1);
      check($sformatf("idle %.0f ns from arming", fall - arming), dut.state == 4'd0);
      $display("  fall %.0f ns from arming: %0d flips", fall - arming, flip_at.size() - base);

      base = flip_at.size();
      align();
      cond_bench = 1'b1;
      rise = $realtime;
      #1500 cond_bench = 1'b0;
      #400  cond_bench = 1'b1;
      #(bulk ? 30000 : 15000);
      check($sformatf("no flip at the onset dip (fall %.0f ns from arming)", fall - arming),
            flips_since(base, rise, $realtime) == 0);
      cond_bench = 1'b0;
      fall = $realtime;
      #(bulk ? 30000 : 5000);
      check("one flip at the next crossing", flip_at.size() == base + 1 &&
            flips_since(base, fall, fall + 5.0) == 1);
    end
    range_sel = 1'b0;
    pol_bench = 1'b1;
    end_case();
  endtask

  // ---- run -----------------------------------------------------------------------------
  realtime model_end;

  initial begin
    string range_name;
    en         = 1'bx;
    ok         = 1'bx;
    range_sel  = 1'bx;
    restart    = 1'bx;
    cond_bench = 1'bx;
    pol_bench  = 1'bx;
    cond_force = 1'b1;
    pol_force  = 1'b1;
    if (!$value$plusargs("range=%s", range_name)) $fatal(1, "no +range=mems|bulk");
    if (range_name == "bulk")      bulk_run = 1'b1;
    else if (range_name == "mems") bulk_run = 1'b0;
    else $fatal(1, "+range=%s: not mems or bulk", range_name);

    if (bulk_run) begin
      planned   = '{"x_init", "bulk_normal", "vddl_drop_bulk"};
      model_end = 11.5e6;
    end else begin
      planned   = '{"x_init", "mems_normal", "en_drop", "vddl_drop", "blank_dip",
                    "post_blank_dip", "chatter", "pol_range_change", "restart_rest",
                    "restart_armed", "late_fall_mems", "late_fall_bulk", "late_fall_edge"};
      model_end = 700.0e3;
    end

    case_x_init();
    if (afe.t_stop * 1.0e9 < model_end - 1.0)
      $fatal(1, "+t_stop=%g is short of the %g s this run needs", afe.t_stop, model_end * 1.0e-9);

    if (bulk_run) begin
      case_normal("bulk_normal", 2, 7.5e6);
      case_drop("vddl_drop_bulk", 1'b0, 3, 4000.0, 1'b0);
    end else begin
      case_normal("mems_normal", 9, 500.0e3);
      case_drop("en_drop", 1'b1, 10, 200.0, 1'b0);
      case_drop("vddl_drop", 1'b0, 12, 200.0, 1'b1);
      wait_until(model_end);
      take_over();
      case_blank_dip();
      case_post_blank_dip();
      case_chatter();
      case_pol_range_change();
      case_restart_rest();
      case_restart_armed();
      case_late_fall("late_fall_mems", 1'b0, 8000.0, 14, 130.0);
      case_late_fall("late_fall_bulk", 1'b1, 16000.0, 14, 130.0);
      case_late_fall("late_fall_edge", 1'b0, 9495.0, 11, 1.0);
    end
    report();
  end

  // ---- watchdog ------------------------------------------------------------------------
  // Simulated time, so a hung case ends the run with its count.
  initial begin
    #1;
    #(bulk_run ? 12.0e6 : 3.5e6);
    $display("watchdog at %.3f us", $realtime / 1000.0);
    report();
  end
endmodule

`default_nettype wire
