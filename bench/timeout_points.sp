moonrise-osc timeout_points: the comparator tails are cut at one of eight points of a raw_clk period until the watchdog has reset the macro
.include ../spice/moonrise_osc.spice
.include pins.inc
.param vdd=1.8 tref=250n tref_delay=37n code=32 point=0 sync=3.2u hold=3.1u
.csparam vdd={vdd}
.csparam point={point}
.csparam sync={sync}
.csparam hold={hold}

* SUPPLY AND ENABLE
vvdd vdd 0 {vdd}
ven en_src 0 pwl(0 0 0.3u 0 0.301u {vdd})
ren en_src en 1k

xdut vdd 0 en clkref trim5 trim4 trim3 trim2 trim1 trim0 clk ready moonrise_osc

* TAIL STOP
* A bench pfet pulls the comparator tail line vbp_t to VDD for hold, so that both comparators
* freeze and raw_clk stands still. Its gate is driven through 1 kOhm with 1 ns edges. The delay
* is set during the run, from the raw_clk edges before sync.
vstop stop_src 0 pulse({vdd} 0 1 1n 1n {hold} 2)
rstop stop_src stop 1k
xstop xdut.vbp_t stop vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
save v(clk) v(ready) v(stop) v(xdut.raw_clk) v(xdut.vbp_t) v(xdut.cmp1) v(xdut.cmp2) v(xdut.phase_rst_b) v(xdut.gate_en)
stop when time > $&sync
tran 0.1n 9.5u 0 0.6n

* STOP TIME
* Point 0 lies 6 ns before the next rise of raw_clk, predicted from the last two rises, and
* each point adds an eighth of that period. Every point falls after sync.
let level = vdd / 2
meas tran last_rise when v(xdut.raw_clk)=$&level rise=last
meas tran last_fall when v(xdut.raw_clk)=$&level fall=last
let from = last_rise - 3 * abs(last_rise - last_fall)
meas tran prev_rise when v(xdut.raw_clk)=$&level rise=1 td=$&from
let period = last_rise - prev_rise
let first = last_rise + period - 6n
if first < sync + 2n
  let first = first + period
end
let delay = first + point * period / 8
alter @vstop[pulse] = [ $&vdd 0 $&delay 1n 1n $&hold 1 ]
delete all
resume

set wr_vecnames
set wr_singlescale
wrdata timeout_points.txt v(clk) v(ready) v(stop) v(xdut.raw_clk) v(xdut.vbp_t) v(xdut.cmp1) v(xdut.cmp2) v(xdut.phase_rst_b) v(xdut.gate_en)
.endc
.end
