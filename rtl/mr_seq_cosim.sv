// Shell around mr_seq with one input and one output vector for ngspice d_cosim.
module mr_seq_cosim (
  input  logic [6:0] pins_in,   // en clkref cmp1 cmp2 raw_clk bias_ok por_b
  output logic [3:0] pins_out   // bias_en phase_rst_b gate_en ready
);

  // d_cosim lists vector bits from the most significant one down.
  mr_seq core (
    .en          (pins_in[6]),
    .clkref      (pins_in[5]),
    .cmp1        (pins_in[4]),
    .cmp2        (pins_in[3]),
    .raw_clk     (pins_in[2]),
    .bias_ok     (pins_in[1]),
    .por_b       (pins_in[0]),
    .bias_en     (pins_out[3]),
    .phase_rst_b (pins_out[2]),
    .gate_en     (pins_out[1]),
    .ready       (pins_out[0])
  );

endmodule
