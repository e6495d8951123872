moonrise-osc wake_points: EN falls at one of eight points of a half period, then rises again
.include ../spice/moonrise_osc.spice
.include pins.inc
.param vdd=1.8 tref=250n tref_delay=37n code=32 point=0

* SUPPLY AND ENABLE
* EN falls at 4.0 us plus point/8 of a 125 ns half period, and rises again at 7.5 us,
* after the shutdown has ended (bias_en falls about 2.4 us after EN).
vvdd vdd 0 {vdd}
ven en_src 0 pwl(0 0 0.3u 0 0.301u {vdd} {4u+point*15.625n} {vdd} {4.001u+point*15.625n} 0 7.5u 0 7.501u {vdd})
ren en_src en 1k

xdut vdd 0 en clkref trim5 trim4 trim3 trim2 trim1 trim0 clk ready moonrise_osc

.control
save v(clk) v(ready) v(en) v(xdut.cmp1) v(xdut.cmp2)
tran 0.1n 11u 0 0.6n
set wr_vecnames
set wr_singlescale
wrdata wake_points.txt v(clk) v(ready) v(en) v(xdut.cmp1) v(xdut.cmp2)
.endc
.end
