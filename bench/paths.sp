moonrise-osc paths: comparator and logic delays behind both firings, and the start voltage
.include ../spice/moonrise_osc.spice
.include pins.inc
.param vdd=1.8 tref=250n tref_delay=37n code=32

* SUPPLY AND ENABLE
vvdd vdd 0 {vdd}
ven en_src 0 pwl(0 0 0.3u 0 0.301u {vdd})
ren en_src en 1k

xdut vdd 0 en clkref trim5 trim4 trim3 trim2 trim1 trim0 clk ready moonrise_osc

.control
save v(ready) v(xdut.cmp1) v(xdut.raw_clk) v(xdut.xcore.c1) v(xdut.xcore.c2) v(xdut.xcore.ref1)
+ v(xdut.xphase.k1) v(xdut.xphase.ph1) v(xdut.xphase.done1)
+ v(xdut.sb1) v(xdut.dis1) v(xdut.dis2)
tran 0.1n 6u 0 0.6n
set wr_vecnames
set wr_singlescale
wrdata paths.txt v(ready) v(xdut.cmp1) v(xdut.raw_clk) v(xdut.xcore.c1) v(xdut.xcore.c2) v(xdut.xcore.ref1)
+ v(xdut.xphase.k1) v(xdut.xphase.ph1) v(xdut.xphase.done1)
+ v(xdut.sb1) v(xdut.dis1) v(xdut.dis2)
.endc
.end
