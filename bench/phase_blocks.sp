moonrise-osc phase_blocks: the logic delays behind each firing, Vstart and the ramps' slopes
* Hand-written block deck. mr_phase with the bias and the drawn core at code 32, with bench
* pulses in place of the comparators' outputs, so that every firing time is known exactly.
* The core is the sign-off netlist's mr_core, so with the extracted core its wiring, switches,
* mirror and capacitors are the drawn ones. The benches' phase_terms step runs it at their
* corner: it adds the sign-off header and netlist and writes half the corner's supply for @HALF@.
*
* Figures, per side i (side 1 = c1, cmp1):
*   tlog1_i  from the first firing's 50 % to the intersection of the phase-one and phase-two
*            lines of the capacitor's voltage: the logic and switch that halve the current.
*   tlog2_i  from the second firing's 50 % to the other capacitor's release (its discharge
*            gate's 50 %): the logic that ends the half.
*   vstart_i the phase-one line at the capacitor's own release: the charge that the legs bring.
*   slope_one_i, slope_two_i  the capacitor's ramps in phase one and phase two, in V/us.

* SUPPLY, BIAS AND THE DRAWN CORE
* The core as the sign-off netlist holds it (extracted), at code 32. Its comparators' outputs
* drive their own loads only, so that the bench pulses below stand in for the firings.
vvdd vdd 0 {vdd}
ven en_src 0 {vdd}
ren en_src bias_en 1k
xbias vdd 0 bias_en vbp vbpc vbp_t ladder_top vbp_ctat vbn_ptat bias_ok mr_bias
* code 32: trim5 high, the rest low
vt5 trim5 0 {vdd}
vt4 trim4 0 0
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
vtb5 trim_b5 0 0
vtb4 trim_b4 0 {vdd}
vtb3 trim_b3 0 {vdd}
vtb2 trim_b2 0 {vdd}
vtb1 trim_b1 0 {vdd}
vtb0 trim_b0 0 {vdd}
xcore vdd 0 vbp vbpc vbp_t trim5 trim4 trim3 trim2 trim1 trim0 trim_b5 trim_b4 trim_b3 trim_b2 trim_b1 trim_b0
+ dis1 dis2 sa1 sa2 sb1 sb2 sbd r1l r1h r2l r2h out1 out2 ladder_top mr_core
xout1a out1 0 0 vdd vdd out1a sky130_fd_sc_hd__buf_1
xout1b out1 0 0 vdd vdd out1b sky130_fd_sc_hd__buf_1
xout2a out2 0 0 vdd vdd out2a sky130_fd_sc_hd__buf_1
xout2b out2 0 0 vdd vdd out2b sky130_fd_sc_hd__buf_1

* FIRINGS
* Each side: a 3 ns pulse at the VL firing, 30 ns after its capacitor's release (about 0.2 V at
* 2Ic/C), and a 6 ns pulse at the VH firing 90 ns later, through a buf_1 as the comparator's
* output stage would drive them. By then the ramp at Ic/C has reached 0.45 V at slow and 0.58 V
* at fast, near VH at the codes that the corners trim to: the other capacitor's voltage at a
* release sets how much charge leg A brings over from it, which is in vstart. With the VH
* firing 30 ns after the VL firing (about 0.33 V at fast) vstart read 4.18 mV at fast against
* 6.29 mV in the macro at code 57. Side 2's firings follow c2's release, which comes about 1 ns
* after side 1's second firing, and side 1 runs once more, so that both sides are read on a
* release that follows the other side's half, as in the running macro, and not on the first
* release after phase reset.
vrst rst_src 0 pwl(0 0 200n 0 200.2n {vdd})
xrst rst_src 0 0 vdd vdd phase_rst_b sky130_fd_sc_hd__buf_1
vf1 f1 0 pwl(0 0 230n 0 230.2n {vdd} 233n {vdd} 233.2n 0 320n 0 320.2n {vdd} 326n {vdd} 326.2n 0
+ 472n 0 472.2n {vdd} 475n {vdd} 475.2n 0 562n 0 562.2n {vdd} 568n {vdd} 568.2n 0)
vf2 f2 0 pwl(0 0 351n 0 351.2n {vdd} 354n {vdd} 354.2n 0 441n 0 441.2n {vdd} 447n {vdd} 447.2n 0)
xf1 f1 0 0 vdd vdd cmp1 sky130_fd_sc_hd__buf_1
xf2 f2 0 0 vdd vdd cmp2 sky130_fd_sc_hd__buf_1
* the sequencer's hook buffer on each firing net, as in the macro
xhook1 cmp1 0 0 vdd vdd hook1 sky130_fd_sc_hd__buf_1
xhook2 cmp2 0 0 vdd vdd hook2 sky130_fd_sc_hd__buf_1
xphase vdd 0 cmp1 cmp2 phase_rst_b vdd vdd raw_clk clk ready dis1 dis2 sa1 sa2 sb1 sb2 sbd r1l r1h r2l r2h vdd mr_phase

.control
save v(xcore.c1) v(xcore.c2) v(cmp1) v(cmp2) v(dis1) v(dis2) v(raw_clk)
tran 0.05n 600n 0 0.2n
* firings and releases
meas tran f1a when v(cmp1)=@HALF@ rise=3
meas tran f1b when v(cmp1)=@HALF@ rise=4
meas tran f2a when v(cmp2)=@HALF@ rise=1
meas tran f2b when v(cmp2)=@HALF@ rise=2
meas tran rel2 when v(dis2)=@HALF@ fall=1
meas tran rel1 when v(dis1)=@HALF@ fall=2
meas tran rel2b when v(dis2)=@HALF@ fall=2
* side 1 lines: phase one from 8 to 24 ns after release, phase two from 10 to 26 ns after
* the first firing
meas tran a1 find v(xcore.c1) at=rel1+8n
meas tran b1 find v(xcore.c1) at=rel1+24n
meas tran c1a find v(xcore.c1) at=f1a+10n
meas tran c1b find v(xcore.c1) at=f1a+26n
meas tran a2 find v(xcore.c2) at=rel2+8n
meas tran b2 find v(xcore.c2) at=rel2+24n
meas tran c2a find v(xcore.c2) at=f2a+10n
meas tran c2b find v(xcore.c2) at=f2a+26n
let s11 = (b1 - a1) / 16n
let s12 = (c1b - c1a) / 16n
let s21 = (b2 - a2) / 16n
let s22 = (c2b - c2a) / 16n
* intersections of the two lines of each side
let x1 = (c1a - a1 + s11 * (rel1 + 8n) - s12 * (f1a + 10n)) / (s11 - s12)
let x2 = (c2a - a2 + s21 * (rel2 + 8n) - s22 * (f2a + 10n)) / (s21 - s22)
let tlog1_1_ns = (x1 - f1a) * 1e9
let tlog1_2_ns = (x2 - f2a) * 1e9
let tlog2_1_ns = (rel2b - f1b) * 1e9
let tlog2_2_ns = (rel1 - f2b) * 1e9
let vstart_1_mv = (a1 - s11 * 8n) * 1e3
let vstart_2_mv = (a2 - s21 * 8n) * 1e3
let slope_one_1 = s11 * 1e-6
let slope_two_1 = s12 * 1e-6
let slope_one_2 = s21 * 1e-6
let slope_two_2 = s22 * 1e-6
print tlog1_1_ns tlog1_2_ns tlog2_1_ns tlog2_2_ns
print vstart_1_mv vstart_2_mv slope_one_1 slope_two_1 slope_one_2 slope_two_2
.endc
.end
