.subckt mr_seq_hook VDD VSS en clkref cmp1 cmp2 raw_clk bias_ok por_b bias_en phase_rst_b gate_en ready

* INPUT BUFFERS
xbuf_en      en      VSS VSS VDD VDD en_buf      sky130_fd_sc_hd__buf_1
xbuf_clkref  clkref  VSS VSS VDD VDD clkref_buf  sky130_fd_sc_hd__buf_1
xbuf_cmp1    cmp1    VSS VSS VDD VDD cmp1_buf    sky130_fd_sc_hd__buf_1
xbuf_cmp2    cmp2    VSS VSS VDD VDD cmp2_buf    sky130_fd_sc_hd__buf_1
xbuf_raw_clk raw_clk VSS VSS VDD VDD raw_clk_buf sky130_fd_sc_hd__buf_1
xbuf_bias_ok bias_ok VSS VSS VDD VDD bias_ok_buf sky130_fd_sc_hd__buf_1
xbuf_por_b   por_b   VSS VSS VDD VDD por_b_buf   sky130_fd_sc_hd__buf_1

* LOGIC
* A fixed 0.8 V threshold lies well inside the buffer swing for VDD of 1.62 to 1.98 V.
aadc [en_buf clkref_buf cmp1_buf cmp2_buf raw_clk_buf bias_ok_buf por_b_buf]
+ [en_d clkref_d cmp1_d cmp2_d raw_clk_d bias_ok_d por_b_d] seq_adc
.model seq_adc adc_bridge in_low=0.8 in_high=0.8 rise_delay=2p fall_delay=2p

* Bits are listed from the most significant one of each vector.
acore [en_d clkref_d cmp1_d cmp2_d raw_clk_d bias_ok_d por_b_d]
+ [bias_en_d phase_rst_b_d gate_en_d ready_d] seq_core
.model seq_core d_cosim simulation="$ROOT/build/seq/mr_seq.so" delay=2p

adac [bias_en_d phase_rst_b_d gate_en_d ready_d]
+ [bias_en_a phase_rst_b_a gate_en_a ready_a] seq_dac
.model seq_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=5p t_fall=5p

* OUTPUT BUFFERS
xbuf_bias_en     bias_en_a     VSS VSS VDD VDD bias_en     sky130_fd_sc_hd__buf_2
xbuf_phase_rst_b phase_rst_b_a VSS VSS VDD VDD phase_rst_b sky130_fd_sc_hd__buf_2
xbuf_gate_en     gate_en_a     VSS VSS VDD VDD gate_en     sky130_fd_sc_hd__buf_2
xbuf_ready       ready_a       VSS VSS VDD VDD ready       sky130_fd_sc_hd__buf_2

.ends mr_seq_hook
