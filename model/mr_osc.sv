// Real-number model of the moonrise-osc oscillator with its phase control and clock gate.
`timescale 1ns/1fs

module mr_osc #(
  // Neither width enters the period, so they are module parameters rather than keys of the
  // parameter file.
  parameter real FIRST_PULSE = 2e-9,  // first firing's pulse on cmp1 or cmp2, s
  parameter real DISCHARGE   = 2e-9   // second firing's output after its half ends, s
) (
  input  logic       bias_en,
  input  logic       phase_rst_b,
  input  logic       gate_en,
  input  logic [5:0] trim,
  output logic       bias_ok,
  output logic       cmp1,
  output logic       cmp2,
  output logic       raw_clk,
  output logic       clk
);

  // PARAMETER FILE KEYS
  localparam int SCALARS = 18;
  localparam int TABLES  = 7;
  localparam int CODES   = 64;

  string scalar_keys [0:SCALARS-1] = '{"c1", "c2", "ic1", "ic2", "m1", "m2", "vl", "vosl1",
      "vosl2", "vstart1", "vstart2", "td1_1", "td1_2", "tlog1_1", "tlog1_2", "tlog2_1",
      "tlog2_2", "t_bias"};
  string table_keys [0:TABLES-1] = '{"vh", "dvh", "dvl", "vosh1", "vosh2", "td2_1", "td2_2"};

  // MODEL PARAMETERS
  real c [1:2];
  real ic [1:2];
  real m [1:2];
  real vl;
  real vosl [1:2];
  real vstart [1:2];
  real td1 [1:2];
  real tlog1 [1:2];
  real tlog2 [1:2];
  real t_bias;
  real vh [0:CODES-1];
  real dvh [0:CODES-1];
  real dvl [0:CODES-1];
  real vosh [1:2][0:CODES-1];
  real td2 [1:2][0:CODES-1];
  bit  loaded = 1'b0;  // set once the parameter file is read

  // DISTURBANCE HOOKS
  // A testbench sets these by hierarchical reference. A scale stretches every interval of
  // that side's half from its next release. ramp_hold stops both ramps while it is high, but
  // not the delays that follow a crossing.
  real half_scale1 = 1.0;
  real half_scale2 = 1.0;
  bit  ramp_hold = 1'b0;

  // HALF PERIOD EQUATION
  function automatic real half_period(input int side, input int code);
    real d1, d2;
    d1 = td1[side] + tlog1[side];
    d2 = td2[side][code] + tlog2[side];
    return c[side] * (vh[code] + dvh[code] + vosh[side][code] - vl - dvl[code] - vosl[side]) / ic[side]
         + c[side] * (vl + dvl[code] + vosl[side] - vstart[side]) / (m[side] * ic[side])
         + d2 - (m[side] - 1.0) * d1;
  endfunction

  // PARAMETER FILE
  function automatic bit is_digit(input byte character);
    return character >= "0" && character <= "9";
  endfunction

  // Plain decimal or exponent notation only, so that nan, inf and stray letters are refused.
  function automatic bit is_number(input string text);
    int i, digits;
    i = 0;
    digits = 0;
    if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
    while (i < text.len() && is_digit(text[i])) begin i++; digits++; end
    if (i < text.len() && text[i] == ".") begin
      i++;
      while (i < text.len() && is_digit(text[i])) begin i++; digits++; end
    end
    if (digits == 0) return 1'b0;
    if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
      i++;
      if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
      digits = 0;
      while (i < text.len() && is_digit(text[i])) begin i++; digits++; end
      if (digits == 0) return 1'b0;
    end
    return i == text.len();
  endfunction

  function automatic int scalar_slot(input string key);
    for (int k = 0; k < SCALARS; k++) if (scalar_keys[k] == key) return k;
    return -1;
  endfunction

  function automatic int table_slot(input string key);
    for (int k = 0; k < TABLES; k++) if (table_keys[k] == key) return k;
    return -1;
  endfunction

  function automatic bit is_code(input string text);
    if (text.len() == 0 || text.len() > 2) return 1'b0;
    for (int i = 0; i < text.len(); i++)
      if (!is_digit(text[i])) return 1'b0;
    return text.atoi() < CODES;
  endfunction

  task automatic load(input string file);
    real    scalar_value [0:SCALARS-1];
    real    table_value [0:TABLES-1][0:CODES-1];
    bit     scalar_seen [0:SCALARS-1];
    bit     table_seen [0:TABLES-1][0:CODES-1];
    string  line, text, key, first, second, extra, missing;
    int     fd, line_number, fields, scalar_index, table_index, code, cut, absent;
    real    value;

    foreach (scalar_seen[k]) scalar_seen[k] = 1'b0;
    foreach (table_seen[k, j]) table_seen[k][j] = 1'b0;
    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "mr_osc: cannot open parameter file '%s'", file);

    // READ LINES
    line_number = 0;
    while ($fgets(line, fd) != 0) begin
      line_number++;
      cut = line.len();
      for (int i = 0; i < line.len(); i++)
        if (line[i] == "#") begin cut = i; break; end
      text = "";
      if (cut > 0) text = line.substr(0, cut - 1);
      fields = $sscanf(text, "%s %s %s %s", key, first, second, extra);
      if (fields <= 0) continue;

      scalar_index = scalar_slot(key);
      table_index = table_slot(key);
      if (scalar_index >= 0) begin
        if (fields != 2)
          $fatal(1, "mr_osc: %s line %0d: '%s' takes one value, found %0d fields", file,
                 line_number, key, fields);
        if (!is_number(first))
          $fatal(1, "mr_osc: %s line %0d: '%s' is not a number", file, line_number, first);
        if (scalar_seen[scalar_index])
          $fatal(1, "mr_osc: %s line %0d: '%s' is given twice", file, line_number, key);
        void'($sscanf(first, "%g", value));
        scalar_value[scalar_index] = value;
        scalar_seen[scalar_index] = 1'b1;
      end else if (table_index >= 0) begin
        if (fields != 3)
          $fatal(1, "mr_osc: %s line %0d: '%s' takes a code and a value, found %0d fields",
                 file, line_number, key, fields);
        if (!is_code(first))
          $fatal(1, "mr_osc: %s line %0d: '%s' is not a code from 0 to %0d", file,
                 line_number, first, CODES - 1);
        if (!is_number(second))
          $fatal(1, "mr_osc: %s line %0d: '%s' is not a number", file, line_number, second);
        code = first.atoi();
        if (table_seen[table_index][code])
          $fatal(1, "mr_osc: %s line %0d: '%s %0d' is given twice", file, line_number, key,
                 code);
        void'($sscanf(second, "%g", value));
        table_value[table_index][code] = value;
        table_seen[table_index][code] = 1'b1;
      end else begin
        $fatal(1, "mr_osc: %s line %0d: unknown key '%s'", file, line_number, key);
      end
    end
    $fclose(fd);

    // MISSING KEYS
    missing = "";
    for (int k = 0; k < SCALARS; k++)
      if (!scalar_seen[k]) missing = {missing, ", ", scalar_keys[k]};
    for (int k = 0; k < TABLES; k++) begin
      absent = 0;
      for (int j = CODES - 1; j >= 0; j--)
        if (!table_seen[k][j]) begin absent++; code = j; end
      if (absent == CODES) missing = {missing, ", ", table_keys[k]};
      else if (absent == 1)
        missing = {missing, $sformatf(", %s at code %0d", table_keys[k], code)};
      else if (absent > 1)
        missing = {missing, $sformatf(", %s at %0d codes (first %0d)", table_keys[k], absent,
                                      code)};
    end
    if (missing != "")
      $fatal(1, "mr_osc: %s lacks %s", file, missing.substr(2, missing.len() - 1));

    // NAMED VALUES
    for (int side = 1; side <= 2; side++) begin
      c[side]      = scalar_value[scalar_slot($sformatf("c%0d", side))];
      ic[side]     = scalar_value[scalar_slot($sformatf("ic%0d", side))];
      m[side]      = scalar_value[scalar_slot($sformatf("m%0d", side))];
      vosl[side]   = scalar_value[scalar_slot($sformatf("vosl%0d", side))];
      vstart[side] = scalar_value[scalar_slot($sformatf("vstart%0d", side))];
      td1[side]    = scalar_value[scalar_slot($sformatf("td1_%0d", side))];
      tlog1[side]  = scalar_value[scalar_slot($sformatf("tlog1_%0d", side))];
      tlog2[side]  = scalar_value[scalar_slot($sformatf("tlog2_%0d", side))];
      for (int j = 0; j < CODES; j++) begin
        vosh[side][j] = table_value[table_slot($sformatf("vosh%0d", side))][j];
        td2[side][j]  = table_value[table_slot($sformatf("td2_%0d", side))][j];
      end
    end
    vl = scalar_value[scalar_slot("vl")];
    t_bias = scalar_value[scalar_slot("t_bias")];
    for (int j = 0; j < CODES; j++) begin
      vh[j]  = table_value[table_slot("vh")][j];
      dvh[j] = table_value[table_slot("dvh")][j];
      dvl[j] = table_value[table_slot("dvl")][j];
    end

    // PLAUSIBILITY
    for (int side = 1; side <= 2; side++) begin
      if (c[side] <= 0.0 || ic[side] <= 0.0 || m[side] <= 0.0)
        $fatal(1, "mr_osc: %s: c%0d, ic%0d and m%0d must be positive", file, side, side, side);
      if (td1[side] < 0.0 || tlog1[side] < 0.0 || tlog2[side] < 0.0)
        $fatal(1, "mr_osc: %s: a delay of side %0d is negative", file, side);
      for (int j = 0; j < CODES; j++)
        if (td2[side][j] < 0.0)
          $fatal(1, "mr_osc: %s: td2_%0d at code %0d is negative", file, side, j);
    end
    if (t_bias < 0.0) $fatal(1, "mr_osc: %s: t_bias is negative", file);
  endtask

  initial begin
    string file;
    if (!$value$plusargs("params=%s", file))
      $fatal(1, "mr_osc: no parameter file, give +params=FILE");
    load(file);
    loaded = 1'b1;
  end

  // BIAS
  initial bias_ok = 1'b0;

  always begin
    wait (loaded && bias_en === 1'b1);
    fork
      #(t_bias * 1e9);
      wait (bias_en !== 1'b1);
    join_any
    disable fork;
    if (bias_en === 1'b1) begin
      bias_ok = 1'b1;
      wait (bias_en !== 1'b1);
    end
    bias_ok = 1'b0;
  end

  // PHASE STATE
  logic running;
  logic pulse [1:2];   // first firing
  logic level [1:2];   // second firing, held until the half ends

  assign running = bias_ok && phase_rst_b;
  assign cmp1 = pulse[1] || level[1];
  assign cmp2 = pulse[2] || level[2];

  initial begin
    raw_clk = 1'b0;
    pulse = '{1'b0, 1'b0};
    level = '{1'b0, 1'b0};
  end

  // COMPARATOR OUTPUTS
  // A second firing holds its output until the capacitor has emptied, shortly after the half
  // ends, so that its pulse has a width even when td2 and tlog2 are zero.
  event fire1, fire2, empty1, empty2;

  always @(fire1) begin
    pulse[1] = 1'b1;
    pause(FIRST_PULSE);
    pulse[1] = 1'b0;
  end

  always @(fire2) begin
    pulse[2] = 1'b1;
    pause(FIRST_PULSE);
    pulse[2] = 1'b0;
  end

  always @(empty1) begin
    pause(DISCHARGE);
    level[1] = 1'b0;
  end

  always @(empty2) begin
    pause(DISCHARGE);
    level[2] = 1'b0;
  end

  // PAUSE
  // Ends early when the oscillator stops, so that no output changes after the reset.
  task automatic pause(input real seconds);
    fork
      #(seconds * 1e9);
      wait (running !== 1'b1);
    join_any
    disable fork;
  endtask

  // RAMP
  // Waits for a ramp to travel for the given time, and stops the count while ramp_hold is high.
  task automatic ramp(input real seconds);
    real left, begun;
    left = seconds;
    while (left > 0.0) begin
      wait (!ramp_hold);
      begun = $realtime;
      fork : travel
        begin
          #(left * 1e9) left = 0.0;
          disable travel;
        end
        begin
          @(posedge ramp_hold) left = left - ($realtime - begun) * 1e-9;
          disable travel;
        end
      join
    end
  endtask

  // ONE HALF PERIOD
  // The events follow the capacitor voltage step by step and never call half_period, so that
  // the sweep's comparison of the two checks the timing.
  task automatic half(input int side);
    int  code;
    real scale, slope, low_trip, high_trip, overshoot;

    if ($isunknown(trim)) $fatal(1, "mr_osc: trim is unknown at the release of side %0d", side);
    code = int'(trim);
    scale = side == 1 ? half_scale1 : half_scale2;
    slope = ic[side] / c[side];
    low_trip = vl + dvl[code] + vosl[side];
    high_trip = vh[code] + dvh[code] + vosh[side][code];
    if (vstart[side] >= low_trip)
      $fatal(1, "mr_osc: side %0d starts at or above its VL trip level", side);

    // PHASE ONE
    ramp(scale * (low_trip - vstart[side]) / (m[side] * slope));
    #(scale * td1[side] * 1e9);
    if (side == 1) ->fire1;
    else ->fire2;
    #(scale * tlog1[side] * 1e9);

    // PHASE TWO
    overshoot = m[side] * slope * (td1[side] + tlog1[side]);
    if (low_trip + overshoot >= high_trip)
      $fatal(1, "mr_osc: side %0d at code %0d passes its VH trip level in phase one", side, code);
    ramp(scale * (high_trip - low_trip - overshoot) / slope);
    #(scale * td2[side][code] * 1e9) level[side] = 1'b1;
    #(scale * tlog2[side] * 1e9);
    if (side == 1) ->empty1;
    else ->empty2;
  endtask

  // SIDES IN TURN
  always begin
    wait (running === 1'b1);
    fork
      forever begin
        half(1);
        raw_clk = 1'b1;
        half(2);
        raw_clk = 1'b0;
      end
      wait (running !== 1'b1);
    join_any
    disable fork;
    raw_clk = 1'b0;
    level = '{1'b0, 1'b0};
  end

  // CLOCK GATE
  logic gate_open = 1'b0;

  always_latch
    if (!raw_clk) gate_open = gate_en;

  assign clk = raw_clk && gate_open;

endmodule
