`timescale 1ns/1fs

module seq_reset_tb;

  localparam real CLKREF_NS = 250.0;
  localparam real TINY      = 0.001;
  localparam int  FLOPS     = 27;
  localparam int  SAMPLES   = 10;

  // PINS
  // Every input of the sequencer is unknown until the inputs settle, while por_b is low.
  logic       en;
  logic       clkref;
  logic       por_b;
  logic       settled = 1'b0;
  logic [5:0] trim = 6'd32;
  logic       bias_en, phase_rst_b, gate_en, ready;
  logic       bias_ok_osc, cmp1_osc, cmp2_osc, raw_clk_osc, clk;
  logic       cmp1, cmp2, raw_clk, bias_ok;

  assign cmp1    = settled ? cmp1_osc : 1'bx;
  assign cmp2    = settled ? cmp2_osc : 1'bx;
  assign raw_clk = settled ? raw_clk_osc : 1'bx;
  assign bias_ok = settled ? bias_ok_osc : 1'bx;

  mr_osc osc (
    .bias_en, .phase_rst_b, .gate_en, .trim,
    .bias_ok (bias_ok_osc), .cmp1 (cmp1_osc), .cmp2 (cmp2_osc), .raw_clk (raw_clk_osc), .clk
  );

  mr_seq dut (
    .en, .clkref, .cmp1, .cmp2, .raw_clk, .bias_ok, .por_b,
    .bias_en, .phase_rst_b, .gate_en, .ready
  );

  initial begin
    wait (settled);
    clkref = 1'b0;
    forever #(CLKREF_NS / 2.0) clkref = !clkref;
  end

  // CHECKS
  int checks = 0;
  int failures = 0;
  int unknown = 0;
  int samples = 0;

  function automatic void check(input bit passed, input string what);
    checks++;
    if (!passed) failures++;
    $display("%s reset: %s", passed ? "pass" : "FAIL", what);
  endfunction

  function automatic int unknown_flops();
    return $isunknown(dut.count1) + $isunknown(dut.count2) + $isunknown(dut.seen1)
         + $isunknown(dut.seen2) + $isunknown(dut.a_clean) + $isunknown(dut.b_clean)
         + $isunknown(dut.b_started) + $isunknown(dut.fault1) + $isunknown(dut.fault2)
         + $isunknown(dut.gate_en) + $isunknown(dut.ready) + $isunknown(dut.divider)
         + $isunknown(dut.en_sync) + $isunknown(dut.bias_sync) + $isunknown(dut.fault_sync)
         + $isunknown(dut.gate_sync) + $isunknown(dut.divider_sync)
         + $isunknown(dut.divider_last) + $isunknown(dut.idle) + $isunknown(dut.state)
         + $isunknown(dut.dwell) + $isunknown(dut.bias_en) + $isunknown(dut.phase_rst_b)
         + $isunknown(dut.run_req) + $isunknown(dut.gate_keep) + $isunknown(dut.ready_keep)
         + $isunknown(dut.stalled);
  endfunction

  // Counts the output bits that are X or Z.
  task automatic sample(input string when);
    logic [3:0] outputs;
    int         bad;
    outputs = {bias_en, phase_rst_b, gate_en, ready};
    bad = 0;
    for (int i = 0; i < 4; i++) bad += outputs[i] !== 1'b0 && outputs[i] !== 1'b1;
    unknown += bad;
    samples++;
    $display("sample reset: %s at %.3f us, bias_en phase_rst_b gate_en ready %b, %0d unknown",
             when, $realtime / 1000.0, outputs, bad);
  endtask

  // SEQUENCE
  // Power-up with EN tied high: por_b leaves X for low, the inputs settle, and por_b rises.
  initial begin
    bit woke;
    #10;
    check(unknown_flops() == FLOPS,
          $sformatf("every flop of the sequencer starts unknown (%0d of %0d)", unknown_flops(), FLOPS));
    #40;
    por_b = 1'b0;
    #(TINY);
    sample("por_b low, inputs unknown");
    #50;
    en = 1'b1;
    settled = 1'b1;
    #400;
    sample("por_b low, inputs settled, CLKREF running");
    por_b = 1'b1;
    #(TINY);
    sample("por_b released");
    for (int edges = 1; edges <= 4; edges++) begin
      @(posedge clkref);
      #(TINY);
      sample($sformatf("after CLKREF rising edge %0d", edges));
    end
    #1000;
    sample("1 us later");
    fork
      wait (ready === 1'b1);
      #6000;
    join_any
    disable fork;
    woke = ready === 1'b1;
    #(TINY);
    sample("READY high");
    #5000;
    sample("5 us after READY");
    check(woke, "the sequencer wakes after the reset with EN tied high");
    check(samples == SAMPLES, $sformatf("the reset test takes its %0d samples (%0d)", SAMPLES, samples));
    check(unknown_flops() == 0, $sformatf("no flop of the sequencer is unknown at the end (%0d)", unknown_flops()));
    $display("result checks %0d", checks);
    $display("result failures %0d", failures);
    $display("result unknown_outputs %0d", unknown);
    $finish(0);
  end

endmodule
