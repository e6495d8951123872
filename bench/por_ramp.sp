moonrise-osc por_ramp: VDD rises from 0 with EN tied high
.include ../spice/moonrise_osc.spice
.include pins.inc
.param vdd=1.8 tref=250n tref_delay=37n code=32 ramp=1u
.csparam tstop={ramp+6.1u}

* SUPPLY AND ENABLE
* EN is tied to the macro's own supply, so it rises with VDD.
vvdd vdd 0 pwl(0 0 {ramp} {vdd})
ren vdd en 1k

xdut vdd 0 en clkref trim5 trim4 trim3 trim2 trim1 trim0 clk ready moonrise_osc

.control
save v(clk) v(ready) v(vdd) v(xdut.por_b) v(xdut.bias_en) v(xdut.bias_ok) v(xdut.phase_rst_b)
+ v(xdut.gate_en) v(xdut.raw_clk) v(xdut.cmp1) v(xdut.cmp2) v(xdut.seq_ready)
tran 0.1n $&tstop 0 0.6n
set wr_vecnames
set wr_singlescale
wrdata por_ramp.txt v(clk) v(ready) v(vdd) v(xdut.por_b) v(xdut.bias_en) v(xdut.bias_ok)
+ v(xdut.phase_rst_b) v(xdut.gate_en) v(xdut.raw_clk) v(xdut.cmp1) v(xdut.cmp2) v(xdut.seq_ready)
.endc
.end
