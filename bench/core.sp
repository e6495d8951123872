moonrise-osc core: whole macro at TRIM 32 with the extracted core, at least 20 periods after READY
.include ../spice/moonrise_osc.spice
.include ../spice/mr_bias.spice
.include ../spice/mr_phase.spice
.include ../spice/mr_por.spice
.include ../spice/mr_pre.spice
.include pins.inc
.param vdd=1.8 tref=250n tref_delay=37n code=32

* SUPPLY AND ENABLE
vvdd vdd 0 {vdd}
ven en_src 0 pwl(0 0 0.1u 0 0.101u {vdd})
ren en_src en 1k

xdut vdd 0 en clkref trim5 trim4 trim3 trim2 trim1 trim0 clk ready moonrise_osc

.control
save v(clk) v(ready) v(xdut.cmp1) v(xdut.cmp2) v(xdut.xcore.c1) v(xdut.xcore.c2)

* STOPS
* The run stops by count of periods: it looks for READY every 0.3 us from 2.2 us, guesses the
* period from the first three after READY and ends 22 periods after READY. A READY that never
* rises runs the transient to its end, where t_ready fails.
let t_next = 2.2u
stop when time > $&t_next
tran 0.1n 14u 0 0.6n
let last = length(time) - 1
let up = v(ready)[last]
dowhile up < 0.9 and t_next < 13u
  let t_next = t_next + 0.3u
  delete all
  stop when time > $&t_next
  resume
  let last = length(time) - 1
  let up = v(ready)[last]
end
meas tran t_ready when v(ready)=0.9 rise=1
let t_next = t_ready + 1.8u
delete all
stop when time > $&t_next
resume
meas tran p_first when v(clk)=0.9 rise=1 from=$&t_ready
meas tran p_fourth when v(clk)=0.9 rise=4 from=$&t_ready
let t_end = t_ready + 22 * (p_fourth - p_first) / 3
delete all
stop when time > $&t_end
resume
set wr_vecnames
set wr_singlescale
wrdata core.txt v(clk) v(ready) v(xdut.cmp1) v(xdut.cmp2) v(xdut.xcore.c1) v(xdut.xcore.c2)
.endc
.end
