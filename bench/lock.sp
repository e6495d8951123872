moonrise-osc lock: CLKREF at the clock's own frequency for 50 us after READY
.include ../spice/moonrise_osc.spice
.include pins.inc
.param vdd=1.8 tref=250n tref_delay=37n code=32

* SUPPLY AND ENABLE
vvdd vdd 0 {vdd}
ven en_src 0 pwl(0 0 0.3u 0 0.301u {vdd})
ren en_src en 1k

xdut vdd 0 en clkref trim5 trim4 trim3 trim2 trim1 trim0 clk ready moonrise_osc

.control
save v(clk) v(ready) v(xdut.cmp1) v(xdut.cmp2)
tran 0.1n 53u 0 0.6n
set wr_vecnames
set wr_singlescale
wrdata lock.txt v(clk) v(ready) v(xdut.cmp1) v(xdut.cmp2)
.endc
.end
