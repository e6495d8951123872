// Wake-up, clock check and recovery sequencer of the moonrise-osc macro.
module mr_seq (
  input  logic en,
  input  logic clkref,
  input  logic cmp1,
  input  logic cmp2,
  input  logic raw_clk,
  input  logic bias_ok,
  input  logic por_b,
  output logic bias_en,
  output logic phase_rst_b,
  output logic gate_en,
  output logic ready
);

  typedef enum logic [2:0] {
    OFF    = 3'd0,
    BIAS   = 3'd1,
    RUN    = 3'd2,
    STOP   = 3'd3,
    CLOSED = 3'd4,
    ABORT  = 3'd5
  } state_t;

  logic run_req;     // gate may open, or must close at the next falling edge
  logic gate_keep;   // low clears gate_en at once
  logic ready_keep;  // low clears ready at once

  // RESETS
  logic count_rst_b;
  logic gate_rst_b;
  logic ready_rst_b;

  // READY is cleared only while raw_clk is low, so that it never falls inside a CLK pulse,
  // except after a time-out, where raw_clk may stand still high.
  logic stalled;

  assign count_rst_b = por_b & phase_rst_b;
  assign gate_rst_b  = por_b & gate_keep;
  assign ready_rst_b = por_b & (ready_keep | (raw_clk & !stalled));

  // COMPARATOR PULSE COUNTERS
  logic [2:0] count1;
  logic [2:0] count2;

  always_ff @(posedge cmp1 or negedge count_rst_b)
    if (!count_rst_b) count1 <= '0;
    else              count1 <= count1 + 3'd1;

  always_ff @(posedge cmp2 or negedge count_rst_b)
    if (!count_rst_b) count2 <= '0;
    else              count2 <= count2 + 3'd1;

  // HALF PERIOD CHECKS
  // Each counter is read at the raw_clk edge that ends the other side's half,
  // so it has been still for a whole half period when it is sampled.
  logic [2:0] seen1;
  logic [2:0] seen2;
  logic       b_started;  // set by the first side B check, which expects no pulse
  logic       a_clean;
  logic       b_clean;
  logic       fault1;
  logic       fault2;
  logic       pass1;
  logic       pass2;

  assign pass1 = (count1 - seen1) == 3'd2;
  assign pass2 = (count2 - seen2) == (b_started ? 3'd2 : 3'd0);

  always_ff @(negedge raw_clk or negedge count_rst_b)
    if (!count_rst_b) begin
      seen1   <= '0;
      a_clean <= 1'b0;
      fault1  <= 1'b0;
    end else begin
      seen1   <= count1;
      a_clean <= a_clean | pass1;
      fault1  <= fault1 | !pass1;
    end

  always_ff @(posedge raw_clk or negedge count_rst_b)
    if (!count_rst_b) begin
      seen2     <= '0;
      b_started <= 1'b0;
      b_clean   <= 1'b0;
      fault2    <= 1'b0;
    end else begin
      seen2     <= count2;
      b_started <= 1'b1;
      b_clean   <= b_clean | (b_started & pass2);
      fault2    <= fault2 | !pass2;
    end

  // CLOCK GATE ENABLE
  // run_req comes from the CLKREF domain and is sampled here without a second
  // stage. A late-settling gate_en is harmless because the clock gate latch is
  // transparent for the rest of the low phase of raw_clk.
  logic healthy;
  logic gate_next;

  assign healthy   = pass1 & !fault1 & !fault2;
  assign gate_next = healthy & run_req & a_clean & b_clean;

  always_ff @(negedge raw_clk or negedge gate_rst_b)
    if (!gate_rst_b) gate_en <= 1'b0;
    else             gate_en <= gate_next;

  always_ff @(negedge raw_clk or negedge ready_rst_b)
    if (!ready_rst_b) ready <= 1'b0;
    else              ready <= healthy & (ready | gate_next);

  // WATCHDOG DIVIDER
  logic [1:0] divider;

  always_ff @(posedge raw_clk or negedge count_rst_b)
    if (!count_rst_b) divider <= '0;
    else              divider <= divider + 2'd1;

  // EN SYNCHRONISER
  // The only flops that CLKREF clocks in power-down.
  logic [1:0] en_sync;

  always_ff @(posedge clkref or negedge por_b)
    if (!por_b) en_sync <= '0;
    else        en_sync <= {en_sync[0], en};

  // CLKREF GATE
  // Every other CLKREF flop holds its state in power-down, so their clock stops while the state
  // machine rests in OFF with EN low. The enable is latched while CLKREF is low, as in a
  // clock-gating cell, so the gated clock never carries a short pulse.
  logic clock_run;
  logic clock_on;
  logic clkref_gated;

  always_latch
    if (!clkref) clock_on = clock_run;

  assign clkref_gated = clkref & clock_on;

  // SYNCHRONISERS
  logic [1:0] bias_sync;
  logic [1:0] fault_sync;
  logic [1:0] gate_sync;
  logic [1:0] divider_sync;
  logic       divider_last;

  always_ff @(posedge clkref_gated or negedge por_b)
    if (!por_b) begin
      bias_sync    <= '0;
      fault_sync   <= '0;
      gate_sync    <= '0;
      divider_sync <= '0;
      divider_last <= 1'b0;
    end else begin
      bias_sync    <= {bias_sync[0], bias_ok};
      fault_sync   <= {fault_sync[0], fault1 | fault2};
      gate_sync    <= {gate_sync[0], gate_en};
      divider_sync <= {divider_sync[0], divider[1]};
      divider_last <= divider_sync[1];
    end

  // WATCHDOG TIMER
  logic [2:0] idle;
  logic       toggled;
  logic       timeout;

  assign toggled = divider_sync[1] ^ divider_last;
  assign timeout = (idle == 3'd7) & !toggled;

  always_ff @(posedge clkref_gated or negedge por_b)
    if (!por_b)                       idle <= '0;
    else if (!phase_rst_b || toggled) idle <= '0;
    else if (idle != 3'd7)            idle <= idle + 3'd1;

  // STATE MACHINE
  state_t     state;
  state_t     state_next;
  logic [1:0] dwell;  // CLKREF cycles in the present state, saturating
  logic       dwell_done;
  logic       trouble;

  assign clock_run  = (state != OFF) | en_sync[1];
  assign dwell_done = dwell == 2'd3;
  assign trouble    = timeout | fault_sync[1] | !bias_sync[1];

  always_comb begin
    state_next = state;
    case (state)
      OFF:     if (en_sync[1]) state_next = BIAS;
      BIAS:    if (!en_sync[1]) state_next = OFF;
               else if (dwell_done && bias_sync[1]) state_next = RUN;
      RUN:     if (!en_sync[1]) state_next = STOP;
               else if (trouble) state_next = ABORT;
      STOP:    if (trouble) state_next = CLOSED;
               else if (en_sync[1]) state_next = ABORT;
               else if (dwell_done && !gate_sync[1]) state_next = CLOSED;
      CLOSED:  state_next = ABORT;
      ABORT:   state_next = BIAS;
      default: state_next = OFF;
    endcase
  end

  // Outputs are decoded from the next state into flops of their own, because
  // gate_keep and ready_keep drive asynchronous clears and must not glitch.
  always_ff @(posedge clkref_gated or negedge por_b)
    if (!por_b) begin
      state       <= OFF;
      dwell       <= '0;
      bias_en     <= 1'b0;
      phase_rst_b <= 1'b0;
      run_req     <= 1'b0;
      gate_keep   <= 1'b0;
      ready_keep  <= 1'b0;
      stalled     <= 1'b0;
    end else begin
      state       <= state_next;
      dwell       <= (state_next != state) ? 2'd0 : dwell + {1'b0, !dwell_done};
      bias_en     <= state_next != OFF;
      phase_rst_b <= (state_next == RUN) | (state_next == STOP) | (state_next == CLOSED)
                   | (state_next == ABORT);
      run_req     <= state_next == RUN;
      gate_keep   <= (state_next == RUN) | (state_next == STOP);
      ready_keep  <= (state_next == RUN) | (state_next == STOP) | (state_next == CLOSED);
      stalled     <= (state_next == ABORT) & timeout;
    end

endmodule
