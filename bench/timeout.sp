moonrise-osc timeout: the comparator tails are cut while raw_clk is high, and the watchdog resets the macro
.include ../spice/moonrise_osc.spice
.include pins.inc
.param vdd=1.8 tref=250n tref_delay=37n code=32 stop=2.947u hold=3.1u

* SUPPLY AND ENABLE
vvdd vdd 0 {vdd}
ven en_src 0 pwl(0 0 0.3u 0 0.301u {vdd})
ren en_src en 1k

xdut vdd 0 en clkref trim5 trim4 trim3 trim2 trim1 trim0 clk ready moonrise_osc

* TAIL STOP
* At tt the stop falls 26 ns into a high half of raw_clk, the phase of the timeout_points sweep
* with the longest recovery, so the clock gate must hold CLK high across the reset. A bench pfet
* pulls vbp_t to VDD through its gate's 1 kOhm and 1 ns edges.
vstop stop_src 0 pwl(0 {vdd} {stop} {vdd} {stop+1n} 0 {stop+hold} 0 {stop+hold+1n} {vdd})
rstop stop_src stop 1k
xstop xdut.vbp_t stop vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
save v(clk) v(ready) v(stop) v(xdut.raw_clk)
tran 0.1n 8u 0 0.6n
set wr_vecnames
set wr_singlescale
wrdata timeout.txt v(clk) v(ready) v(stop) v(xdut.raw_clk)
.endc
.end
