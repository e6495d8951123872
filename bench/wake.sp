moonrise-osc wake: EN rises from a settled power-down, then falls while running
.include ../spice/moonrise_osc.spice
.include pins.inc
.param vdd=1.8 tref=250n tref_delay=37n code=32

* SUPPLY AND ENABLE
* EN low for 1 us with VDD and CLKREF present, high for 4 us, then low again
vvdd vdd 0 {vdd}
ven en_src 0 pwl(0 0 1u 0 1.001u {vdd} 5.0u {vdd} 5.001u 0)
ren en_src en 1k

xdut vdd 0 en clkref trim5 trim4 trim3 trim2 trim1 trim0 clk ready moonrise_osc

.control
save v(clk) v(ready) v(en) v(xdut.cmp1) v(xdut.cmp2)
tran 0.1n 6.5u 0 0.6n
set wr_vecnames
set wr_singlescale
wrdata wake.txt v(clk) v(ready) v(en) v(xdut.cmp1) v(xdut.cmp2)
.endc
.end
