moonrise-osc timeout: the comparator tails are cut while raw_clk is high, until the watchdog has reset the macro
.include ../spice/moonrise_osc.spice
.include pins.inc
.param vdd=1.8 tref=250n tref_delay=37n code=32 point=1 sync=2.7u hold=3.1u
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
* The stop falls an eighth of a period less 6 ns after a rise of raw_clk (point 1 of
* timeout_points, two periods earlier), so the clock gate must hold CLK high across the reset. A bench pfet pulls vbp_t to VDD for
* hold, its gate driven through 1 kOhm with 1 ns edges, and the delay is set during the run.
vstop stop_src 0 pulse({vdd} 0 1 1n 1n {hold} 2)
rstop stop_src stop 1k
xstop xdut.vbp_t stop vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
save v(clk) v(ready) v(stop) v(xdut.raw_clk)
stop when time > $&sync
tran 0.1n 8u 0 0.6n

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
wrdata timeout.txt v(clk) v(ready) v(stop) v(xdut.raw_clk)
.endc
.end
