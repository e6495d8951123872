moonrise-osc por_dip: VDD dips for 1 us while the macro runs, EN tied high
.include ../spice/moonrise_osc.spice
.include pins.inc
.param vdd=1.8 tref=250n tref_delay=37n code=32 low=0 edge=0.1u
.param fall={(vdd-low)*edge}
.csparam tstop={3.5u+2*(vdd-low)*edge+1u+6.0u}

* SUPPLY AND ENABLE
* The dip starts at 3.5 us, when the clock has run for about 1 us, and its edges take edge
* seconds per volt. EN is tied to the macro's own supply.
vvdd vdd 0 pwl(0 {vdd} 3.5u {vdd} {3.5u+fall} {low} {4.5u+fall} {low} {4.5u+2*fall} {vdd})
ren vdd en 1k

xdut vdd 0 en clkref trim5 trim4 trim3 trim2 trim1 trim0 clk ready moonrise_osc

.control
save v(clk) v(ready) v(vdd) v(xdut.por_b)
tran 0.1n $&tstop 0 0.6n
set wr_vecnames
set wr_singlescale
wrdata por_dip.txt v(clk) v(ready) v(vdd) v(xdut.por_b)
.endc
.end
