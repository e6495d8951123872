`timescale 1ns/1fs

module seq_tb;

  localparam int  CODE       = 32;
  localparam real CLKREF_NS  = 250.0;
  localparam real WAKE_NS    = 3000.0;   // the specification's wake-up limit
  localparam real RECOVER_NS = 6000.0;   // the specification's recovery limit
  localparam real CASE_NS    = 100000.0;
  localparam real TINY       = 0.001;    // 1 ps, for edges of one instant

  typedef enum int {BIAS_EN, PHASE_RST_B, GATE_EN, READY, CLK} pin_t;

  // MACRO PINS
  logic       en = 1'b0;
  logic       clkref = 1'b0;
  logic       por_b = 1'b0;
  logic [5:0] trim = CODE[5:0];

  // SEQUENCER AND MODEL
  logic bias_en, phase_rst_b, gate_en, ready;
  logic bias_ok_osc, cmp1_osc, cmp2_osc, raw_clk, clk;
  logic cmp1, cmp2, bias_ok;

  mr_osc osc (
    .bias_en, .phase_rst_b, .gate_en, .trim,
    .bias_ok (bias_ok_osc), .cmp1 (cmp1_osc), .cmp2 (cmp2_osc), .raw_clk, .clk
  );

  mr_seq dut (
    .en, .clkref, .cmp1, .cmp2, .raw_clk, .bias_ok, .por_b,
    .bias_en, .phase_rst_b, .gate_en, .ready
  );

  // DISTURBANCES BETWEEN MODEL AND SEQUENCER
  real  cmp_delay = 0.0;            // ns, shifts both comparator outputs
  logic cmp1_late = 1'b0;
  logic cmp2_late = 1'b0;
  logic drop1 = 1'b0;               // masks a pulse
  logic drop2 = 1'b0;
  logic extra1 = 1'b0;              // adds a pulse
  logic extra2 = 1'b0;
  logic bias_drop = 1'b0;

  always @(cmp1_osc) cmp1_late <= #(cmp_delay) cmp1_osc;
  always @(cmp2_osc) cmp2_late <= #(cmp_delay) cmp2_osc;

  assign cmp1 = (cmp1_late & !drop1) | extra1;
  assign cmp2 = (cmp2_late & !drop2) | extra2;
  assign bias_ok = bias_ok_osc & !bias_drop;

  always #(CLKREF_NS / 2.0) clkref = !clkref;

  // EDGE TIMES AND COUNTS
  real ready_rose, ready_fell, gate_rose, gate_fell, phase_rose, phase_fell;
  real bias_rose, bias_fell, raw_rose, raw_fell, clk_rose, clk_fell, toggle_at;
  int  ready_rises, phase_releases, clk_rises, raw_rises, raw_falls, cmp1_rises, cmp2_rises;
  int  gate_falls_seen;  // raw_clk falls counted when gate_en last rose
  int  release_falls;    // raw_clk falls counted when phase_rst_b last rose

  bit  gate_rose_on_raw, gate_fell_on_raw, ready_fell_on_raw;  // at a raw_clk falling edge
  real toggle_at_fall;  // last raw_clk/4 toggle before READY fell

  always @(posedge ready) begin ready_rose = $realtime; ready_rises++; end
  always @(negedge ready) begin
    ready_fell = $realtime;
    ready_fell_on_raw = raw_fell == $realtime;
    toggle_at_fall = toggle_at;
  end
  always @(posedge gate_en) begin
    gate_rose = $realtime;
    gate_rose_on_raw = raw_fell == $realtime;
    gate_falls_seen = raw_falls;
  end
  always @(negedge gate_en) begin
    gate_fell = $realtime;
    gate_fell_on_raw = raw_fell == $realtime;
  end
  always @(posedge phase_rst_b) begin
    phase_rose = $realtime;
    phase_releases++;
    release_falls = raw_falls;
  end
  always @(negedge phase_rst_b) phase_fell = $realtime;
  always @(posedge bias_en) bias_rose = $realtime;
  always @(negedge bias_en) bias_fell = $realtime;
  always @(posedge raw_clk) begin raw_rose = $realtime; raw_rises++; end

  // The sequencer's own gated CLKREF, which must stand still in power-down.
  int  gated_rises;
  always @(posedge dut.clkref_gated) gated_rises++;
  always @(negedge raw_clk) begin raw_fell = $realtime; raw_falls++; end
  always @(posedge cmp1) cmp1_rises++;
  always @(posedge cmp2) cmp2_rises++;

  // The sequencer's watchdog sees raw_clk divided by 4; this copy gives the time of its last toggle.
  logic [1:0] quarter = '0;

  always @(posedge raw_clk or negedge phase_rst_b)
    if (!phase_rst_b) quarter <= '0;
    else              quarter <= quarter + 2'd1;

  always @(quarter[1]) toggle_at = $realtime;

  // CLK MONITOR
  // READY is read 1 ps after each CLK edge, so that a READY edge of the same instant has
  // been recorded whatever the order of the two processes.
  bit  watch_runts = 1'b0;
  real runt_ns = 100.0;
  int  early_edges, late_falls, runts;
  real early_at, late_at;

  always @(posedge clk) begin
    if (watch_runts && $realtime - clk_fell < runt_ns) runts++;
    clk_rose = $realtime;
    clk_rises++;
  end

  always @(negedge clk) begin
    if (watch_runts && $realtime - clk_rose < runt_ns) runts++;
    clk_fell = $realtime;
  end

  always @(posedge clk) begin : early
    real edge_at;
    edge_at = $realtime;
    #(TINY);
    if (ready !== 1'b1 || ready_rose >= edge_at) begin
      early_edges++;
      early_at = edge_at;
    end
  end

  always @(negedge clk) begin : late
    real edge_at;
    edge_at = $realtime;
    #(TINY);
    if (ready !== 1'b1 && ready_fell < edge_at) begin
      late_falls++;
      late_at = edge_at;
    end
  end

  // CHECKS
  int    checks = 0;
  int    failures = 0;
  string case_name = "";

  function automatic void check(input bit passed, input string what);
    checks++;
    if (!passed) failures++;
    $display("%s %s: %s", passed ? "pass" : "FAIL", case_name, what);
  endfunction

  function automatic string span(input bit seen, input real from, input real to);
    if (!seen) return "not seen";
    return $sformatf("%.4f us", (to - from) / 1000.0);
  endfunction

  function automatic logic pin(input pin_t which);
    case (which)
      BIAS_EN:     return bias_en;
      PHASE_RST_B: return phase_rst_b;
      GATE_EN:     return gate_en;
      READY:       return ready;
      default:     return clk;
    endcase
  endfunction

  // Waits for a sequencer output to reach a level, for at most limit ns.
  task automatic await(input pin_t which, input logic level, input real limit, output bit reached);
    fork
      case (which)
        BIAS_EN:     wait (bias_en === level);
        PHASE_RST_B: wait (phase_rst_b === level);
        GATE_EN:     wait (gate_en === level);
        READY:       wait (ready === level);
        default:     wait (clk === level);
      endcase
      #(limit);
    join_any
    disable fork;
    reached = pin(which) === level;
  endtask

  task automatic await_raw(input logic level, input real limit, output bit reached);
    reached = 1'b0;
    fork
      begin
        if (level) @(posedge raw_clk);
        else       @(negedge raw_clk);
        reached = 1'b1;
      end
      #(limit);
    join_any
    disable fork;
  endtask

  // NOMINAL MODEL
  real half1, half2, period, tlog2_1, tlog2_2, t_bias;

  string case_moves;
  bit    announced;

  function automatic string inputs();
    return $sformatf("trim %0d, halves %.3f and %.3f ns, tlog2 %.3f and %.3f ns, t_bias %.3f us, CLKREF %.1f ns, comparators shifted %.2f ns",
                     CODE, half1 * osc.half_scale1, half2 * osc.half_scale2, osc.tlog2[1] * 1e9,
                     osc.tlog2[2] * 1e9, t_bias, CLKREF_NS, cmp_delay);
  endfunction

  // CASE FRAME
  // Every case starts from a por_b pulse and 1 us of power-down with the model nominal.
  task automatic begin_case(input string name, input string moves);
    case_name = name;
    watch_runts = 1'b0;
    en = 1'b0;
    por_b = 1'b0;
    drop1 = 1'b0;
    drop2 = 1'b0;
    extra1 = 1'b0;
    extra2 = 1'b0;
    bias_drop = 1'b0;
    cmp_delay = 0.0;
    osc.half_scale1 = 1.0;
    osc.half_scale2 = 1.0;
    osc.ramp_hold = 1'b0;
    osc.tlog2[1] = tlog2_1;
    osc.tlog2[2] = tlog2_2;
    #100;
    por_b = 1'b1;
    ready_rose = -1e9;
    ready_fell = -1e9;
    gate_rose = -1e9;
    gate_fell = -1e9;
    phase_rose = -1e9;
    phase_fell = -1e9;
    bias_rose = -1e9;
    bias_fell = -1e9;
    clk_rose = -1e9;
    clk_fell = -1e9;
    ready_rises = 0;
    phase_releases = 0;
    early_edges = 0;
    late_falls = 0;
    runts = 0;
    #1000;
    watch_runts = 1'b1;
    case_moves = moves;
    announced = 1'b0;
  endtask

  function automatic string first_at(input int count, input real at);
    string text;
    text = "";
    if (count > 0) text = $sformatf(", first at %.3f us", at / 1000.0);
    return text;
  endfunction

  task automatic end_case();
    check(early_edges == 0, $sformatf("CLK never rises unless READY is already high (%0d early edges%s)",
          early_edges, first_at(early_edges, early_at)));
    check(runts == 0, $sformatf("every CLK high and low time is at least 80 %% of the shortest half, %.1f ns (%0d runts)",
          runt_ns, runts));
  endtask

  // The case's inputs are printed as EN rises, once its moves before the wake are made.
  task automatic wake(output real t_en, output bit awake);
    runt_ns = 0.8 * (half1 * osc.half_scale1 < half2 * osc.half_scale2 ? half1 * osc.half_scale1
                                                                         : half2 * osc.half_scale2);
    if (!announced) $display("case %s: %s%s", case_name, inputs(), case_moves);
    announced = 1'b1;
    en = 1'b1;
    t_en = $realtime;
    await(READY, 1'b1, RECOVER_NS, awake);
  endtask

  // READY high and no new release for a while, with a CLK rise for every raw_clk rise.
  task automatic hold_check(input real hold, input string why);
    int clk_before, raw_before, releases, resets;
    real from;
    #(TINY);
    clk_before = clk_rises;
    raw_before = raw_rises;
    releases = phase_releases;
    from = $realtime;
    #(hold);
    resets = ready_fell > from || ready !== 1'b1;
    check(!resets && phase_releases == releases,
          $sformatf("READY stays high and phase_rst_b is not released again for %.1f us %s", hold / 1000.0, why));
    check(clk_rises - clk_before == raw_rises - raw_before && raw_rises > raw_before,
          $sformatf("CLK rises with each raw_clk rise over that time (%0d CLK, %0d raw_clk)",
                    clk_rises - clk_before, raw_rises - raw_before));
  endtask

  // A first wake counts the bias wait from bias_en, a repeated one from the phase reset.
  task automatic release_checks(input bit again = 1'b0);
    string where;
    if (!again)
      check(phase_rose - bias_rose > 1000.0 - TINY && phase_rose - bias_rose < 1000.0 + TINY,
            $sformatf("phase_rst_b is released 4 CLKREF cycles after bias_en rises (%.4f us)",
                      (phase_rose - bias_rose) / 1000.0));
    else
      check(phase_rose - phase_fell > 1000.0 - TINY,
            $sformatf("phase_rst_b stays low for at least the 4 CLKREF cycles of the bias wait (%.4f us)",
                      (phase_rose - phase_fell) / 1000.0));
    where = $sformatf("edge %0d", gate_falls_seen - release_falls);
    if (!gate_rose_on_raw) where = {where, ", not at a raw_clk edge"};
    check(gate_rose_on_raw && gate_falls_seen - release_falls == 2,
          $sformatf("gate_en rises at the second falling edge of raw_clk after the release, two clean halves of each side (%s)",
                    where));
  endtask

  // WAKE FROM POWER-DOWN
  task automatic case_wake(input real offset);
    bit  awake, edged;
    real t_en;
    begin_case($sformatf("wake_%0.1fns", offset),
               $sformatf(", EN rises %.1f ns after a CLKREF rising edge", offset));
    @(posedge clkref);
    #(offset);
    wake(t_en, awake);
    check(awake && ready_rose - t_en <= WAKE_NS,
          $sformatf("READY rises within 3 us of EN rising (%s)", span(awake, t_en, ready_rose)));
    await(CLK, 1'b1, WAKE_NS, edged);
    check(edged && clk_rose - t_en <= WAKE_NS && clk_rose > ready_rose,
          $sformatf("the first CLK rising edge comes after READY and within 3 us of EN rising (%s)",
                    span(edged, t_en, clk_rose)));
    check(bias_rose > t_en && phase_rose > bias_rose && gate_rose > phase_rose && phase_releases == 1,
          "bias_en, phase_rst_b and gate_en rise in that order, with one release");
    release_checks();
    hold_check(10000.0, "with a healthy oscillator");
    end_case();
  endtask

  // EN FALLING
  task automatic case_en_fall(input int eighth);
    bit  awake, down;
    real t_en, t_off;
    begin_case($sformatf("en_fall_%0d", eighth),
               $sformatf(", EN falls %0d/8 of a period after a falling edge of raw_clk, 2 us after READY", eighth));
    wake(t_en, awake);
    check(awake, "READY rises before EN falls");
    #2000;
    @(negedge raw_clk);
    #(eighth * period / 8.0);
    en = 1'b0;
    t_off = $realtime;
    await(BIAS_EN, 1'b0, 4000.0, down);
    check(down, $sformatf("bias_en falls within 4 us of EN falling (%s)", span(down, t_off, bias_fell)));
    check(gate_fell > t_off && gate_fell_on_raw,
          "gate_en falls at a falling edge of raw_clk");
    check(gate_fell <= ready_fell && ready_fell < phase_fell && phase_fell < bias_fell,
          "gate_en, READY, phase_rst_b and bias_en fall in that order");
    check(late_falls == 0, $sformatf("no CLK falling edge comes after READY's fall (%0d)", late_falls));
    #500;
    check(raw_clk === 1'b0 && raw_rose < phase_fell && raw_fell <= phase_fell,
          "raw_clk stays low from the phase reset on");
    begin
      int rises_before;
      rises_before = gated_rises;
      #2000;
      check(gated_rises == rises_before,
            $sformatf("the sequencer's gated CLKREF stands still in power-down (%0d rises in 2 us)",
                      gated_rises - rises_before));
    end
    end_case();
  endtask

  // EN RISING AGAIN DURING SHUTDOWN
  task automatic case_en_return(input real gap);
    bit  awake, back;
    real t_en, t_off, t_on;
    begin_case($sformatf("en_return_%0.0fns", gap),
               $sformatf(", EN falls 2 us after READY and rises again %.0f ns later", gap));
    wake(t_en, awake);
    check(awake, "READY rises before EN falls");
    #2000;
    @(negedge raw_clk);
    #(period * 0.3);
    en = 1'b0;
    t_off = $realtime;
    #(gap);
    en = 1'b1;
    t_on = $realtime;
    #(TINY);
    if (ready === 1'b1) await(READY, 1'b0, 4000.0, back);
    await(READY, 1'b1, RECOVER_NS, back);
    check(ready_fell > t_off, "READY falls in the shutdown");
    check(back && ready_rose - t_on <= WAKE_NS,
          $sformatf("READY rises again within 3 us of EN's second rise (%s)", span(back, t_on, ready_rose)));
    check(phase_releases == 2 && phase_fell > t_off && phase_fell < phase_rose,
          $sformatf("phase_rst_b falls before the second release (%0d releases)", phase_releases));
    release_checks(bias_fell < t_off);
    hold_check(2000.0, "after the second wake");
    end_case();
  endtask

  // COMPARATOR PULSES
  // The half is that of side A (raw_clk low) or side B (raw_clk high), 4 periods after READY.
  task automatic align_half(input int half_side);
    #(4.0 * period);
    if (half_side == 1) @(negedge raw_clk);
    else @(posedge raw_clk);
  endtask

  task automatic reset_checks(input real t_start, input real t_end, input real limit_ns);
    bit  down, back;
    real t_reset;
    await(READY, 1'b0, limit_ns, down);
    t_reset = ready_fell;
    check(down && ready_fell > t_start,
          $sformatf("READY falls after the fault (%s after it began)", span(down, t_start, ready_fell)));
    check(down && gate_fell <= ready_fell && gate_fell > t_start, "gate_en falls no later than READY");
    check(late_falls == 0,
          $sformatf("READY falls while raw_clk is low or at its falling edge, so no CLK falling edge comes after it (%0d%s)",
                    late_falls, first_at(late_falls, late_at)));
    await(READY, 1'b1, RECOVER_NS + 1000.0, back);
    check(phase_fell > t_reset && phase_fell < phase_rose && phase_releases == 2,
          $sformatf("phase_rst_b falls after READY and the wake repeats from the bias wait (%0d releases)",
                    phase_releases));
    check(back && ready_rose - t_end <= RECOVER_NS,
          $sformatf("READY returns within 6 us of the fault's end (%s)", span(back, t_end, ready_rose)));
    release_checks(1'b1);
    hold_check(2000.0, "after the recovery");
  endtask

  task automatic case_missing(input int side, input int pulse);
    bit  awake;
    real t_en, t_start, t_end;
    int  rises_before, seen;
    begin_case($sformatf("missing_cmp%0d_pulse%0d", side, pulse),
               $sformatf(", pulse %0d of cmp%0d left out in a half of side %s, 4 periods after READY",
                         pulse, side, side == 1 ? "A" : "B"));
    wake(t_en, awake);
    check(awake, "READY rises before the fault");
    align_half(side);
    t_start = $realtime;
    rises_before = side == 1 ? cmp1_rises : cmp2_rises;
    // The second pulse's mask opens after the half has ended, so the count is taken at the end.
    fork
      if (side == 1) begin
        if (pulse == 2) @(negedge cmp1_late);
        drop1 = 1'b1;
        @(negedge cmp1_late);
        drop1 = 1'b0;
      end else begin
        if (pulse == 2) @(negedge cmp2_late);
        drop2 = 1'b1;
        @(negedge cmp2_late);
        drop2 = 1'b0;
      end
      begin
        if (side == 1) @(posedge raw_clk);
        else @(negedge raw_clk);
        t_end = $realtime;
        #(TINY);
        seen = (side == 1 ? cmp1_rises : cmp2_rises) - rises_before;
      end
    join
    check(seen == 1, $sformatf("cmp%0d rises once at the sequencer in that half (%0d)", side, seen));
    reset_checks(t_start, t_end, 2.0 * period);
    check(ready_fell - t_end <= period + TINY && ready_fell_on_raw,
          $sformatf("READY falls at a falling edge of raw_clk within one period of the half's end (%s)",
                    span(1'b1, t_end, ready_fell)));
    end_case();
  endtask

  task automatic case_extra(input int side, input int half_side, input real fraction);
    bit  awake;
    real t_en, t_start, t_end;
    int  rises_before, expected;
    begin_case($sformatf("extra_cmp%0d_half%s_%0.2f", side, half_side == 1 ? "A" : "B", fraction),
               $sformatf(", an extra 2 ns pulse on cmp%0d at %.2f of a half of side %s, 4 periods after READY",
                         side, fraction, half_side == 1 ? "A" : "B"));
    wake(t_en, awake);
    check(awake, "READY rises before the fault");
    align_half(half_side);
    t_start = $realtime;
    rises_before = side == 1 ? cmp1_rises : cmp2_rises;
    #(fraction * (half_side == 1 ? half1 : half2));
    if (side == 1) extra1 = 1'b1;
    else extra2 = 1'b1;
    #2.0;
    extra1 = 1'b0;
    extra2 = 1'b0;
    if (half_side == 1) @(posedge raw_clk);
    else @(negedge raw_clk);
    t_end = $realtime;
    expected = side == half_side ? 3 : 1;
    check((side == 1 ? cmp1_rises : cmp2_rises) - rises_before == expected,
          $sformatf("cmp%0d rises %0d times at the sequencer in that half (%0d)", side, expected,
                    (side == 1 ? cmp1_rises : cmp2_rises) - rises_before));
    reset_checks(t_start, t_end, 2.0 * period);
    check(ready_fell - t_end <= period + TINY && ready_fell_on_raw,
          $sformatf("READY falls at a falling edge of raw_clk within one period of the half's end (%s)",
                    span(1'b1, t_end, ready_fell)));
    end_case();
  endtask

  // STOPPED OSCILLATOR
  // The ramps stop at a point of a period and start again 3.1 us later.
  task automatic case_stop(input int tenth);
    bit  awake, down, back;
    real t_en, t_stop, t_go, waited;
    begin_case($sformatf("stop_%0d", tenth),
               $sformatf(", ramps held from %0d/10 of a period after a falling edge of raw_clk for 3.1 us, 2 us after READY",
                         tenth));
    wake(t_en, awake);
    check(awake, "READY rises before the stop");
    #2000;
    @(negedge raw_clk);
    #(tenth * period / 10.0);
    osc.ramp_hold = 1'b1;
    t_stop = $realtime;
    fork
      begin
        #3100;
        osc.ramp_hold = 1'b0;
      end
      await(READY, 1'b0, 3000.0, down);
    join
    t_go = $realtime;
    waited = ready_fell - toggle_at_fall;
    check(down && waited > 2500.0 && waited <= 2750.0 + TINY,
          $sformatf("the watchdog's 2 us: READY falls 2.5 to 2.75 us after the last toggle of raw_clk/4, 2 synchroniser and 8 idle CLKREF cycles (%s)",
                    span(down, toggle_at_fall, ready_fell)));
    check(down && gate_fell <= ready_fell && gate_fell > t_stop, "gate_en falls no later than READY");
    check(phase_fell > ready_fell, "phase_rst_b falls after READY");
    await(READY, 1'b1, RECOVER_NS, back);
    check(back && ready_rose - t_go <= RECOVER_NS,
          $sformatf("READY returns within 6 us of the ramps' start (%s)", span(back, t_go, ready_rose)));
    release_checks(1'b1);
    hold_check(2000.0, "after the recovery");
    end_case();
  endtask

  // LONGER AND SHORTER HALVES
  task automatic case_halves(input real scale1, input real scale2);
    bit  awake;
    real t_en;
    begin_case($sformatf("halves_%0.2f_%0.2f", scale1, scale2), ", both halves scaled from the release on");
    osc.half_scale1 = scale1;
    osc.half_scale2 = scale2;
    wake(t_en, awake);
    check(awake, $sformatf("READY rises within 6 us of EN (%s)", span(awake, t_en, ready_rose)));
    release_checks();
    hold_check(10000.0, "with two pulses in every half");
    end_case();
  endtask

  task automatic case_long_half(input real length);
    bit  awake;
    real t_en, begun, lasted;
    begin_case($sformatf("long_half_%0.0fns", length),
               $sformatf(", one half of side A lasts %.0f ns, 2 us after READY", length));
    wake(t_en, awake);
    check(awake, "READY rises before the long half");
    #2000;
    @(posedge raw_clk);
    osc.half_scale1 = length / half1;
    @(negedge raw_clk);
    begun = $realtime;
    #1;
    osc.half_scale1 = 1.0;
    @(posedge raw_clk);
    lasted = $realtime - begun;
    check(lasted > length - TINY && lasted < length + TINY,
          $sformatf("the half lasts %.0f ns (%.3f ns)", length, lasted));
    hold_check(4000.0, "through a long half with two pulses, under the watchdog's 2 us");
    end_case();
  endtask

  // BIAS_OK FALLING WHILE RUNNING
  task automatic case_bias_drop(input int tenth);
    bit  awake, down;
    real t_en, t_drop, t_back;
    begin_case($sformatf("bias_drop_%0d", tenth),
               $sformatf(", bias_ok low for 1 us from %0d/10 of a period after a falling edge of raw_clk, 2 us after READY, the oscillator running",
                         tenth));
    wake(t_en, awake);
    check(awake, "READY rises before bias_ok falls");
    #2000;
    @(negedge raw_clk);
    #(tenth * period / 10.0);
    bias_drop = 1'b1;
    t_drop = $realtime;
    fork
      #1000;
      await(READY, 1'b0, 4.0 * CLKREF_NS, down);
    join
    bias_drop = 1'b0;
    t_back = $realtime;
    check(down && ready_fell - t_drop <= 4.0 * CLKREF_NS,
          $sformatf("READY falls within 4 CLKREF cycles of bias_ok's fall (%s)", span(down, t_drop, ready_fell)));
    reset_checks(t_drop, t_back, 0.0);
    end_case();
  endtask

  // POR_B IN A DIP
  task automatic dip_checks(input real t_dip, input real t_up);
    bit  back;
    await(READY, 1'b1, RECOVER_NS, back);
    check(back && ready_rose - t_up <= RECOVER_NS,
          $sformatf("READY returns within 6 us of por_b's release (%s)", span(back, t_up, ready_rose)));
    check(phase_releases == 2, $sformatf("the wake after the dip releases the phase once (%0d releases)",
                                         phase_releases));
    release_checks();
    hold_check(2000.0, "after the dip");
  endtask

  function automatic bit outputs_clear();
    return bias_en === 1'b0 && phase_rst_b === 1'b0 && gate_en === 1'b0 && ready === 1'b0;
  endfunction

  task automatic case_por_dip(input int tenth);
    bit  awake, clear_early, clear_late;
    real t_en, t_dip, t_up;
    begin_case($sformatf("por_dip_%0d", tenth),
               $sformatf(", por_b low for 1 us from %0d/10 of a period after a falling edge of raw_clk, 2 us after READY",
                         tenth));
    wake(t_en, awake);
    check(awake, "READY rises before the dip");
    #2000;
    @(negedge raw_clk);
    #(tenth * period / 10.0);
    watch_runts = 1'b0;
    por_b = 1'b0;
    t_dip = $realtime;
    #(TINY);
    clear_early = outputs_clear();
    #1000;
    clear_late = outputs_clear();
    por_b = 1'b1;
    t_up = $realtime;
    watch_runts = 1'b1;
    check(clear_early && clear_late, "bias_en, phase_rst_b, gate_en and READY are low from por_b's fall to its release");
    dip_checks(t_dip, t_up);
    end_case();
  endtask

  // RANDOM STATES IN A DIP
  // Every flop takes a random value as the dip begins, and por_b falls in the same instant.
  // The state register takes one of its six named codes, because Icarus has no cast that
  // would load the two unused ones into an enum.
  integer seed_state;

  function automatic int unsigned draw(input int bits);
    return $unsigned($random(seed_state)) % (1 << bits);
  endfunction

  task automatic load_random();
    dut.count1 = draw(3);
    dut.count2 = draw(3);
    dut.seen1 = draw(3);
    dut.seen2 = draw(3);
    dut.a_clean = draw(1);
    dut.b_clean = draw(1);
    dut.b_started = draw(1);
    dut.fault1 = draw(1);
    dut.fault2 = draw(1);
    dut.gate_en = draw(1);
    dut.ready = draw(1);
    dut.divider = draw(2);
    dut.en_sync = draw(2);
    dut.bias_sync = draw(2);
    dut.fault_sync = draw(2);
    dut.gate_sync = draw(2);
    dut.divider_sync = draw(2);
    dut.divider_last = draw(1);
    dut.idle = draw(3);
    case ($unsigned($random(seed_state)) % 6)
      0:       dut.state = dut.OFF;
      1:       dut.state = dut.BIAS;
      2:       dut.state = dut.RUN;
      3:       dut.state = dut.STOP;
      4:       dut.state = dut.CLOSED;
      default: dut.state = dut.ABORT;
    endcase
    dut.dwell = draw(2);
    dut.bias_en = draw(1);
    dut.phase_rst_b = draw(1);
    dut.run_req = draw(1);
    dut.gate_keep = draw(1);
    dut.ready_keep = draw(1);
    dut.stalled = draw(1);
    dut.clock_on = draw(1);
  endtask

  function automatic int flops_set();
    return (dut.count1 !== 0) + (dut.count2 !== 0) + (dut.seen1 !== 0) + (dut.seen2 !== 0)
         + (dut.a_clean !== 0) + (dut.b_clean !== 0) + (dut.b_started !== 0) + (dut.fault1 !== 0)
         + (dut.fault2 !== 0) + (dut.gate_en !== 0) + (dut.ready !== 0) + (dut.divider !== 0)
         + (dut.en_sync !== 0) + (dut.bias_sync !== 0) + (dut.fault_sync !== 0)
         + (dut.gate_sync !== 0) + (dut.divider_sync !== 0) + (dut.divider_last !== 0)
         + (dut.idle !== 0) + (dut.state !== 0) + (dut.dwell !== 0) + (dut.bias_en !== 0)
         + (dut.phase_rst_b !== 0) + (dut.run_req !== 0) + (dut.gate_keep !== 0)
         + (dut.ready_keep !== 0) + (dut.stalled !== 0);
  endfunction

  task automatic case_random(input int unsigned start);
    bit  awake;
    real t_en, t_dip, t_up;
    int  loaded, left;
    begin_case($sformatf("random_%0d", start),
               $sformatf(", random flop states from seed %0d as por_b falls for 1 us, 2 us after READY", start));
    seed_state = start;
    wake(t_en, awake);
    check(awake, "READY rises before the dip");
    #2000;
    @(negedge raw_clk);
    #(draw(8) * period / 256.0);
    watch_runts = 1'b0;
    load_random();
    loaded = flops_set();
    por_b = 1'b0;
    t_dip = $realtime;
    #(TINY);
    left = flops_set();
    #1000;
    check(loaded > 0 && left == 0 && outputs_clear(),
          $sformatf("por_b clears every flop of the sequencer (%0d of 27 loaded non-zero, %0d left)", loaded, left));
    por_b = 1'b1;
    t_up = $realtime;
    watch_runts = 1'b1;
    dip_checks(t_dip, t_up);
    end_case();
  endtask

  // RAW_CLK AT CLKREF'S RATE
  // Each half is scaled to exactly half a CLKREF period; the first half after the release is
  // longer by shift, which sets raw_clk's phase against CLKREF.
  task automatic case_lock(input real shift);
    bit  awake;
    real t_en, first, last, phase, expected, measured;
    int  rises;
    begin_case($sformatf("lock_%0.1fns", shift),
               $sformatf(", both halves scaled to %.1f ns and the first one longer by %.1f ns, 50 us after READY",
                         CLKREF_NS / 2.0, shift));
    osc.half_scale1 = (CLKREF_NS / 2.0 + shift) / half1;
    osc.half_scale2 = (CLKREF_NS / 2.0) / half2;
    fork
      wake(t_en, awake);
      begin
        @(posedge phase_rst_b);
        @(posedge raw_clk);
        osc.half_scale1 = (CLKREF_NS / 2.0) / half1;
      end
    join
    check(awake, "READY rises");
    @(posedge raw_clk);
    #(TINY);
    first = raw_rose;
    rises = raw_rises;
    hold_check(50000.0, "with raw_clk at CLKREF's rate");
    @(posedge raw_clk);
    #(TINY);
    last = raw_rose;
    measured = (last - first) / (raw_rises - rises);
    check(measured > CLKREF_NS - TINY && measured < CLKREF_NS + TINY,
          $sformatf("raw_clk's period is CLKREF's %.1f ns within 1 ps (%.6f ns)", CLKREF_NS, measured));
    // CLKREF rises at 125 ns and every 250 ns after, and the release comes at a rising edge.
    phase = first - CLKREF_NS / 2.0 - CLKREF_NS * $floor((first - CLKREF_NS / 2.0) / CLKREF_NS + TINY / CLKREF_NS);
    expected = CLKREF_NS / 2.0 + shift - CLKREF_NS * $floor((CLKREF_NS / 2.0 + shift) / CLKREF_NS + TINY / CLKREF_NS);
    check(phase > expected - TINY && phase < expected + TINY,
          $sformatf("raw_clk rises %.3f ns after each CLKREF rising edge, the case's phase (%.4f ns)", expected, phase));
    end_case();
  endtask

  // SECOND PULSE AGAINST THE RAW_CLK EDGE
  // tlog2 is set to 1 ns and both comparator outputs are shifted by 1 ns minus the advance.
  task automatic case_advance(input real advance);
    bit  awake;
    real t_en, edge1, edge2, second1, second2;
    begin_case($sformatf("advance_%+0.2fns", advance),
               $sformatf(", so the second pulse comes %+.2f ns ahead of its raw_clk edge", advance));
    osc.tlog2[1] = 1e-9;
    osc.tlog2[2] = 1e-9;
    cmp_delay = 1.0 - advance;
    wake(t_en, awake);
    check(awake && phase_releases == 1 && ready_rose - t_en <= WAKE_NS,
          $sformatf("READY rises within 3 us of EN at the first release (%s, %0d releases)",
                    span(awake, t_en, ready_rose), phase_releases));
    #(2.0 * period);
    @(negedge raw_clk);
    fork
      begin @(posedge cmp1); @(posedge cmp1); second1 = $realtime; end
      begin @(posedge raw_clk); edge1 = $realtime; end
    join
    fork
      begin @(posedge cmp2); @(posedge cmp2); second2 = $realtime; end
      begin @(negedge raw_clk); edge2 = $realtime; end
    join
    check(edge1 - second1 > advance - TINY && edge1 - second1 < advance + TINY
          && edge2 - second2 > advance - TINY && edge2 - second2 < advance + TINY,
          $sformatf("the second pulses come %+.2f ns ahead of raw_clk's edges (cmp1 %+.4f, cmp2 %+.4f ns)", advance,
                    edge1 - second1, edge2 - second2));
    hold_check(4000.0, "with the advance moved");
    end_case();
  endtask

  // RUN
  initial begin
    bit finished, more;
    more = 1'b1;
    wait (osc.loaded);
    tlog2_1 = osc.tlog2[1];
    tlog2_2 = osc.tlog2[2];
    half1 = osc.half_period(1, CODE) * 1e9;
    half2 = osc.half_period(2, CODE) * 1e9;
    period = half1 + half2;
    t_bias = osc.t_bias * 1e6;

    for (int index = 0; more; index++) begin
      finished = 1'b0;
      fork
        begin
          run_case(index, more);
          finished = 1'b1;
        end
        #(CASE_NS);
      join_any
      disable fork;
      if (!finished) check(1'b0, "the case reaches its end within 100 us of simulated time");
    end

    $display("result checks %0d", checks);
    $display("result failures %0d", failures);
    $finish(0);
  end

  // CASE LIST
  task automatic run_case(input int index, output bit exists);
    real offsets [3] = '{0.3, 60.0, 190.0};
    real gaps [8] = '{250.0, 500.0, 1000.0, 1250.0, 1500.0, 1750.0, 2000.0, 3000.0};
    real fractions [5] = '{0.05, 0.35, 0.6, 0.85, 0.95};
    real shifts [5] = '{0.0, 1.0, 62.5, 125.0, 187.5};
    int  stops [4] = '{1, 4, 6, 9};
    int  stop_points [4] = '{1, 6, 11, 16};  // over two periods, as the divider's toggles are
    int  seeds [8] = '{11, 23, 37, 41, 53, 67, 79, 97};
    int  at;
    exists = 1'b1;
    at = index;
    if (at < 3) begin case_wake(offsets[at]); return; end
    at -= 3;
    if (at < 8) begin case_en_fall(at); return; end
    at -= 8;
    if (at < 8) begin case_en_return(gaps[at]); return; end
    at -= 8;
    if (at < 4) begin case_missing(at / 2 + 1, at % 2 + 1); return; end
    at -= 4;
    if (at < 20) begin case_extra(at / 10 + 1, (at / 5) % 2 + 1, fractions[at % 5]); return; end
    at -= 20;
    if (at < 4) begin case_stop(stop_points[at]); return; end
    at -= 4;
    if (at < 4) begin
      case (at)
        0: case_halves(0.5, 0.5);
        1: case_halves(2.0, 2.0);
        2: case_halves(0.7, 1.4);
        default: case_halves(1.4, 0.7);
      endcase
      return;
    end
    at -= 4;
    if (at < 1) begin case_long_half(1500.0); return; end
    at -= 1;
    if (at < 4) begin case_bias_drop(stops[at]); return; end
    at -= 4;
    if (at < 4) begin case_por_dip(stops[at]); return; end
    at -= 4;
    if (at < 8) begin case_random(seeds[at]); return; end
    at -= 8;
    if (at < 5) begin case_lock(shifts[at]); return; end
    at -= 5;
    if (at < 9) begin case_advance(1.0 - 0.25 * at); return; end
    exists = 1'b0;
  endtask

endmodule
