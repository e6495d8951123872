// Frequency of the oscillator model at every trim code, checked against its half-period equation.
`timescale 1ns/1fs

module mr_osc_sweep;

  localparam int  SKIPPED   = 2;     // raw_clk periods after the release
  localparam real TOLERANCE = 1e-6;  // relative, time domain against the equation

  logic       bias_en = 1'b0;
  logic       phase_rst_b = 1'b0;
  logic       gate_en = 1'b0;
  logic [5:0] trim = '0;
  logic       bias_ok, cmp1, cmp2, raw_clk, clk;

  mr_osc osc (.*);

  int  periods;
  real begun, period, equation, limit;

  initial begin
    if (!$value$plusargs("periods=%d", periods)) periods = 4;
    if (periods < 1) $fatal(1, "mr_osc_sweep: +periods must be at least 1");
    wait (osc.loaded);

    for (int code = 0; code < 64; code++) begin
      // RELEASE
      bias_en = 1'b0;
      phase_rst_b = 1'b0;
      gate_en = 1'b0;
      trim = code[5:0];
      #10;
      bias_en = 1'b1;
      wait (bias_ok);
      phase_rst_b = 1'b1;
      gate_en = 1'b1;

      // MEASUREMENT
      // A period ends at each falling edge of raw_clk, after side 2's half. The time limit
      // stops a model that never fires, whose run would otherwise end quietly with status 0.
      equation = osc.half_period(1, code) + osc.half_period(2, code);
      if (equation <= 0.0)
        $fatal(1, "mr_osc_sweep: code %0d: the equation gives a period of %.10g s", code,
               equation);
      limit = 2.0 * (SKIPPED + periods) * equation * 1e9 + 100.0;
      fork : measure
        begin
          repeat (SKIPPED) @(negedge raw_clk);
          begun = $realtime;
          repeat (periods) @(negedge raw_clk);
          period = ($realtime - begun) * 1e-9 / periods;
          disable measure;
        end
        begin
          #(limit);
          $fatal(1, "mr_osc_sweep: code %0d: no %0d raw_clk periods within %.3g ns", code,
                 SKIPPED + periods, limit);
        end
      join

      // CHECK AND REPORT
      if (period <= 0.0 || (period - equation > TOLERANCE * equation)
          || (equation - period > TOLERANCE * equation))
        $fatal(1, "mr_osc_sweep: code %0d: period %.10g s in time, %.10g s from the equation",
               code, period, equation);
      $display("f_mhz %0d %.10g", code, 1e-6 / period);
    end

    $display("codes = 64");
    $finish(0);
  end

endmodule
