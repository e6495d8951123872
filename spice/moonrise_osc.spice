* moonrise_osc: the macro, with its pin buffers, bias, core, phase control and sequencer
.include mr_core.spice
.include mr_seq_hook.spice
.subckt moonrise_osc VDD VSS EN CLKREF TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CLK READY cmp_scale=1

* PIN BUFFERS
* SPICE node names ignore case, so no inner net may share a pin's name.
xben EN VSS VSS VDD VDD en_i sky130_fd_sc_hd__buf_1
xbref CLKREF VSS VSS VDD VDD clkref_i sky130_fd_sc_hd__buf_1
xbt5 TRIM5 VSS VSS VDD VDD trim_i5 sky130_fd_sc_hd__buf_1
xbt4 TRIM4 VSS VSS VDD VDD trim_i4 sky130_fd_sc_hd__buf_1
xbt3 TRIM3 VSS VSS VDD VDD trim_i3 sky130_fd_sc_hd__buf_1
xbt2 TRIM2 VSS VSS VDD VDD trim_i2 sky130_fd_sc_hd__buf_1
xbt1 TRIM1 VSS VSS VDD VDD trim_i1 sky130_fd_sc_hd__buf_1
xbt0 TRIM0 VSS VSS VDD VDD trim_i0 sky130_fd_sc_hd__buf_1
xit5 TRIM5 VSS VSS VDD VDD trim_ib5 sky130_fd_sc_hd__inv_1
xit4 TRIM4 VSS VSS VDD VDD trim_ib4 sky130_fd_sc_hd__inv_1
xit3 TRIM3 VSS VSS VDD VDD trim_ib3 sky130_fd_sc_hd__inv_1
xit2 TRIM2 VSS VSS VDD VDD trim_ib2 sky130_fd_sc_hd__inv_1
xit1 TRIM1 VSS VSS VDD VDD trim_ib1 sky130_fd_sc_hd__inv_1
xit0 TRIM0 VSS VSS VDD VDD trim_ib0 sky130_fd_sc_hd__inv_1

* BIAS
xbias VDD VSS bias_en vbp vbpc vbp_t ladder_top vbp_ctat vbn_ptat bias_ok mr_bias cmp_scale={cmp_scale}

* CORE
xcore VDD VSS vbp vbpc vbp_t trim_i5 trim_i4 trim_i3 trim_i2 trim_i1 trim_i0 trim_ib5 trim_ib4 trim_ib3 trim_ib2 trim_ib1 trim_ib0
+ dis1 dis2 sa1 sa2 sb1 sb2 sbd r1l r1h r2l r2h cmp1 cmp2 ladder_top mr_core

* LADDER PRECHARGE
* While the phase control is in reset, the ladder top is brought to its running level.
xpre VDD VSS vbp vbpc vbp_ctat vbn_ptat phase_rst_b ladder_top mr_pre

* PHASE CONTROL
xphase VDD VSS cmp1 cmp2 phase_rst_b gate_en seq_ready raw_clk CLK READY dis1 dis2 sa1 sa2 sb1 sb2 sbd r1l r1h r2l r2h por_b mr_phase

* SEQUENCER
xpor VDD VSS por_b mr_por
xseq VDD VSS en_i clkref_i cmp1 cmp2 raw_clk bias_ok por_b bias_en phase_rst_b gate_en seq_ready mr_seq_hook

* WIRE ESTIMATES
* Bias lines run about 150 um to the core, logic nets about 50 um.
cw_vbp vbp VSS 20f
cw_vbpcc vbpc VSS 20f
cw_vbpt vbp_t VSS 20f
cw_ctat vbp_ctat VSS 20f
cw_ptat vbn_ptat VSS 20f
cw_top ladder_top VSS 20f
cw_raw raw_clk VSS 10f
cw_dis1 dis1 VSS 5f
cw_dis2 dis2 VSS 5f
cw_sa1 sa1 VSS 5f
cw_sa2 sa2 VSS 5f
cw_sb1 sb1 VSS 5f
cw_sb2 sb2 VSS 5f
cw_sbd sbd VSS 5f
cw_r1l r1l VSS 5f
cw_r1h r1h VSS 5f
cw_r2l r2l VSS 5f
cw_r2h r2h VSS 5f
.ends moonrise_osc
