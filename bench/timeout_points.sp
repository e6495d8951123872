moonrise-osc timeout_points: the comparator tails are cut at one of eight points of a raw_clk period until the watchdog has reset the macro
.include ../spice/moonrise_osc.spice
.include pins.inc
.param vdd=1.8 tref=250n tref_delay=37n code=32 point=0 first=3.4216u period=253n hold=3.1u
.param stop={first+point*period/8}

* SUPPLY AND ENABLE
vvdd vdd 0 {vdd}
ven en_src 0 pwl(0 0 0.3u 0 0.301u {vdd})
ren en_src en 1k

xdut vdd 0 en clkref trim5 trim4 trim3 trim2 trim1 trim0 clk ready moonrise_osc

* TAIL STOP
* A bench pfet pulls the comparator tail line vbp_t to VDD from the stop for hold, so that both
* comparators freeze and raw_clk stands still. Its gate is driven through 1 kOhm with 1 ns edges.
vstop stop_src 0 pwl(0 {vdd} {stop} {vdd} {stop+1n} 0 {stop+hold} 0 {stop+hold+1n} {vdd})
rstop stop_src stop 1k
xstop xdut.vbp_t stop vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
save v(clk) v(ready) v(stop) v(xdut.raw_clk) v(xdut.vbp_t) v(xdut.cmp1) v(xdut.cmp2) v(xdut.phase_rst_b) v(xdut.gate_en)
tran 0.1n 9.5u 0 0.6n
set wr_vecnames
set wr_singlescale
wrdata timeout_points.txt v(clk) v(ready) v(stop) v(xdut.raw_clk) v(xdut.vbp_t) v(xdut.cmp1) v(xdut.cmp2) v(xdut.phase_rst_b) v(xdut.gate_en)
.endc
.end
