moonrise-osc recover: VDD dips to 0.8 V for 1 us while the macro runs
.include ../spice/moonrise_osc.spice
.include pins.inc
.param vdd=1.8 tref=250n tref_delay=37n code=32

* SUPPLY AND ENABLE
* The dip starts 3.3 us in, when the clock has run for about 0.6 us, with 50 ns ramps.
vvdd vdd 0 pwl(0 {vdd} 3.3u {vdd} 3.35u 0.8 4.35u 0.8 4.4u {vdd})
ven en_src 0 pwl(0 0 0.3u 0 0.301u {vdd})
ren en_src en 1k

xdut vdd 0 en clkref trim5 trim4 trim3 trim2 trim1 trim0 clk ready moonrise_osc

.control
save v(clk) v(ready) v(vdd) v(xdut.cmp1) v(xdut.cmp2) v(xdut.bias_ok)
tran 0.1n 9.0u 0 0.6n
set wr_vecnames
set wr_singlescale
wrdata recover.txt v(clk) v(ready) v(vdd) v(xdut.cmp1) v(xdut.cmp2) v(xdut.bias_ok)
.endc
.end
