* mr_phase: phase control in sky130_fd_sc_hd cells
* raw_clk low runs side A (c1, cmp1), raw_clk high runs side B (c2, cmp2).
.subckt mr_phase VDD VSS cmp1 cmp2 phase_rst_b gate_en ready_in raw_clk CLK READY dis1 dis2 sa1 sa2 sb1 sb2 sbd r1l r1h r2l r2h por_b

* COMPARATOR INPUTS
xbc1 cmp1 VSS VSS VDD VDD k1 sky130_fd_sc_hd__buf_1
xbc2 cmp2 VSS VSS VDD VDD k2 sky130_fd_sc_hd__buf_1

* PHASE RESET
xiprst phase_rst_b VSS VSS VDD VDD prst sky130_fd_sc_hd__inv_1
xrsta raw_clk prst VSS VSS VDD VDD rst_a_b sky130_fd_sc_hd__nor2_1
xrstb raw_clk phase_rst_b VSS VSS VDD VDD rst_b_b sky130_fd_sc_hd__and2_1

* SIDE A PULSE FLOPS
* The first pulse sets ph1, the second shifts it into done1; both clear while side B runs.
xffa1 k1 VDD rst_a_b VSS VSS VDD VDD ph1 sky130_fd_sc_hd__dfrtp_1
xffa2 k1 ph1 rst_a_b VSS VSS VDD VDD done1 sky130_fd_sc_hd__dfrtp_1

* SIDE B PULSE FLOPS
xffb1 k2 VDD rst_b_b VSS VSS VDD VDD ph2 sky130_fd_sc_hd__dfrtp_1
xffb2 k2 ph2 rst_b_b VSS VSS VDD VDD done2 sky130_fd_sc_hd__dfrtp_1

* RAW CLOCK LATCH
* Reset wins: phase reset clears done1 and holds the latch on side A.
xsetb done1 VSS VSS VDD VDD set_b sky130_fd_sc_hd__inv_1
xclrb done2 prst VSS VSS VDD VDD clr_b sky130_fd_sc_hd__nor2_1
xlq set_b raw_b VSS VSS VDD VDD raw_clk sky130_fd_sc_hd__nand2_1
xlqb clr_b raw_clk VSS VSS VDD VDD raw_b sky130_fd_sc_hd__nand2_1

* LEG A STEERING AND DISCHARGE
* Leg A follows the latch's two outputs, which switch one after the other, so it moves to the
* new capacitor before it leaves the old one, and the old capacitor is never joined to the new
* one while it empties. Each capacitor is held empty until leg A has left the other one, so the
* new one takes leg A from 0 V. Both releases go through the same three cells (nand, buf, or2).
xsa1 raw_b VSS VSS VDD VDD sa1 sky130_fd_sc_hd__buf_1
xsa2 raw_clk VSS VSS VDD VDD sa2 sky130_fd_sc_hd__buf_1
xdis1 sa2 prst VSS VSS VDD VDD dis1 sky130_fd_sc_hd__or2_1
xdis2 sa1 prst VSS VSS VDD VDD dis2 sky130_fd_sc_hd__or2_1

* LEG B STEERING
* Leg B charges only in phase one, and runs into VSS otherwise. It leaves the capacitor through
* a chain of delay cells, which lengthens the first firing's logic path to match the second's
* (flop, latch, release) plus the comparator's extra delay at VH, and makes it move alike with
* VDD. Two dlygate4sd3 cells put tlog1 near 1.6 ns at slow, 1.62 V. Side B's path ran
* 0.15 ns longer than side A's at every corner, in the block deck and in the macro alike, so
* its second delay cell is the shorter dlygate4sd2.
xrawn raw_clk VSS VSS VDD VDD raw_n sky130_fd_sc_hd__inv_1
xp1i ph1 VSS VSS VDD VDD ph1_b sky130_fd_sc_hd__inv_1
xp1n ph1_b ph1_b VSS VSS VDD VDD ph1_n sky130_fd_sc_hd__nand2_1
xp1d ph1_n VSS VSS VDD VDD ph1_dl sky130_fd_sc_hd__dlygate4sd1_1
xp1e ph1_dl VSS VSS VDD VDD ph1_dm sky130_fd_sc_hd__dlygate4sd3_1
xp1f ph1_dm VSS VSS VDD VDD ph1_dn sky130_fd_sc_hd__dlygate4sd3_1
xp1b ph1_dn VSS VSS VDD VDD ph1_late sky130_fd_sc_hd__buf_1
xp2i ph2 VSS VSS VDD VDD ph2_b sky130_fd_sc_hd__inv_1
xp2n ph2_b ph2_b VSS VSS VDD VDD ph2_n sky130_fd_sc_hd__nand2_1
xp2d ph2_n VSS VSS VDD VDD ph2_dl sky130_fd_sc_hd__dlygate4sd1_1
xp2e ph2_dl VSS VSS VDD VDD ph2_dm sky130_fd_sc_hd__dlygate4sd3_1
xp2f ph2_dm VSS VSS VDD VDD ph2_dn sky130_fd_sc_hd__dlygate4sd2_1
xp2b ph2_dn VSS VSS VDD VDD ph2_late sky130_fd_sc_hd__buf_1
xsb1 raw_clk ph1_late VSS VSS VDD VDD sb1 sky130_fd_sc_hd__nor2_1
xsb2 raw_n ph2_late VSS VSS VDD VDD sb2 sky130_fd_sc_hd__nor2_1
xsbd sb1 sb2 VSS VSS VDD VDD sbd sky130_fd_sc_hd__nor2_1

* REFERENCE SELECT
* Break before make, so vl and vh are never shorted through a reference input.
xph1d ph1 VSS VSS VDD VDD ph1_d sky130_fd_sc_hd__buf_1
xph2d ph2 VSS VSS VDD VDD ph2_d sky130_fd_sc_hd__buf_1
xr1l ph1 ph1_d VSS VSS VDD VDD r1l sky130_fd_sc_hd__nor2_1
xr1h ph1 ph1_d VSS VSS VDD VDD r1h sky130_fd_sc_hd__and2_1
xr2l ph2 ph2_d VSS VSS VDD VDD r2l sky130_fd_sc_hd__nor2_1
xr2h ph2 ph2_d VSS VSS VDD VDD r2h sky130_fd_sc_hd__and2_1

* CLOCK GATE AND OUTPUTS
* The gate's latch holds its enable while raw_clk is high, so a late gate_en never cuts a pulse.
xgate raw_clk gate_en VSS VSS VDD VDD gclk sky130_fd_sc_hd__dlclkp_1
* While VDD comes back from a dip, raw_clk and the gate's latch can come up high before the phase
* reset reaches them, and the buffer drove a 10 ns CLK pulse at 0.85 V (por_dip at tt). por_b,
* low until VDD is back, holds the buffer's input low; a watchdog reset leaves por_b high, so
* the gate still holds a CLK pulse whole across it.
xgpor gclk por_b VSS VSS VDD VDD gclk_p sky130_fd_sc_hd__and2_1
xclk gclk_p VSS VSS VDD VDD CLK sky130_fd_sc_hd__clkbuf_4
xrdy ready_in VSS VSS VDD VDD READY sky130_fd_sc_hd__buf_4
.ends mr_phase
