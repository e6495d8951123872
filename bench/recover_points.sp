moonrise-osc recover_points: the dip of the recover bench at one of eight points of a half period
.include ../spice/moonrise_osc.spice
.include pins.inc
.param vdd=1.8 tref=250n tref_delay=37n code=32 point=0

* SUPPLY AND ENABLE
* The dip starts at 4.3 us plus point/8 of a 125 ns half period, with 50 ns ramps.
vvdd vdd 0 pwl(0 {vdd} {4.3u+point*15.625n} {vdd} {4.35u+point*15.625n} 0.8 {5.35u+point*15.625n} 0.8 {5.4u+point*15.625n} {vdd})
ven en_src 0 pwl(0 0 0.3u 0 0.301u {vdd})
ren en_src en 1k

xdut vdd 0 en clkref trim5 trim4 trim3 trim2 trim1 trim0 clk ready moonrise_osc

.control
save v(clk) v(ready) v(vdd) v(xdut.cmp1) v(xdut.cmp2) v(xdut.bias_ok)
tran 0.1n 13u 0 0.6n
set wr_vecnames
set wr_singlescale
wrdata recover_points.txt v(clk) v(ready) v(vdd) v(xdut.cmp1) v(xdut.cmp2) v(xdut.bias_ok)
.endc
.end
