moonrise-osc core: whole macro at TRIM 32 with the extracted core, at least 20 periods after READY
.include ../spice/moonrise_osc.spice
.include ../spice/mr_bias.spice
.include ../spice/mr_phase.spice
.include ../spice/mr_por.spice
.include pins.inc
.param vdd=1.8 tref=250n tref_delay=37n code=32

* SUPPLY AND ENABLE
vvdd vdd 0 {vdd}
ven en_src 0 pwl(0 0 0.3u 0 0.301u {vdd})
ren en_src en 1k

xdut vdd 0 en clkref trim5 trim4 trim3 trim2 trim1 trim0 clk ready moonrise_osc

.control
save v(clk) v(ready) v(xdut.cmp1) v(xdut.cmp2) v(xdut.xcore.c1) v(xdut.xcore.c2)
tran 0.1n 9.8u 0 0.6n
set wr_vecnames
set wr_singlescale
wrdata core.txt v(clk) v(ready) v(xdut.cmp1) v(xdut.cmp2) v(xdut.xcore.c1) v(xdut.xcore.c2)
.endc
.end
