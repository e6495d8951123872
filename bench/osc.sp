moonrise-osc osc: whole macro at TRIM 32, at least 20 periods after READY
.include ../spice/moonrise_osc.spice
.include pins.inc
.param vdd=1.8 tref=250n tref_delay=37n code=32

* SUPPLY AND ENABLE
vvdd vdd 0 {vdd}
ven en_src 0 pwl(0 0 0.3u 0 0.301u {vdd})
ren en_src en 1k

xdut vdd 0 en clkref trim5 trim4 trim3 trim2 trim1 trim0 clk ready moonrise_osc

.control
save v(clk) v(ready) v(xdut.cmp1) v(xdut.cmp2) v(xdut.xcore.vh) v(xdut.phase_rst_b) v(xdut.xcore.c1) v(xdut.xcore.c2)
tran 0.1n 9.8u 0 0.6n

* VH WHILE RUNNING
* The ladder is still settling at the release, so vh before it is no DC reference; the shift
* against the ladder's own tap voltage needs a run with the references held.
meas tran t_release when v(xdut.phase_rst_b)=0.8 rise=1
meas tran vh_run avg v(xdut.xcore.vh) from=4u to=9.8u

set wr_vecnames
set wr_singlescale
wrdata osc.txt v(clk) v(ready) v(xdut.cmp1) v(xdut.cmp2) v(xdut.xcore.c1) v(xdut.xcore.c2)
.endc
.end
