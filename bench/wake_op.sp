moonrise-osc wake_op: EN high from the operating point at time zero
.include ../spice/moonrise_osc.spice
.include pins.inc
.param vdd=1.8 tref=250n tref_delay=37n code=32

* SUPPLY AND ENABLE
* EN is high in the operating point, so the run starts from whatever state it gives.
vvdd vdd 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k

xdut vdd 0 en clkref trim5 trim4 trim3 trim2 trim1 trim0 clk ready moonrise_osc

.control
save v(clk) v(ready) v(en) v(xdut.cmp1) v(xdut.cmp2)
tran 0.1n 7u 0 0.6n
set wr_vecnames
set wr_singlescale
wrdata wake_op.txt v(clk) v(ready) v(en) v(xdut.cmp1) v(xdut.cmp2)
.endc
.end
