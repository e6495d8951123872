moonrise-osc vh_hold: mean vh while running, or with the references and the charge return held
.include ../spice/moonrise_osc.spice
.include pins.inc
.param vdd=1.8 tref=250n tref_delay=37n code=32 hold=0
.param r_hold={hold > 0 ? 1 : 1e12}

* SUPPLY AND ENABLE
vvdd vdd 0 {vdd}
ven en_src 0 pwl(0 0 0.3u 0 0.301u {vdd})
ren en_src en 1k

xdut vdd 0 en clkref trim5 trim4 trim3 trim2 trim1 trim0 clk ready moonrise_osc

* HOLDS
* With hold=1 both reference inputs stay on vl and the last device of each charge-return
* source has its source at ground, so the ladder carries IL alone and vh is its own tap voltage.
* The 1 Ohm holds overdrive the switch drivers' outputs.
rhold_r1l xdut.r1l vdd {r_hold}
rhold_r1h xdut.r1h 0 {r_hold}
rhold_r2l xdut.r2l vdd {r_hold}
rhold_r2h xdut.r2h 0 {r_hold}
rhold_sh xdut.xcore.xrefcomp_sh3 0 {r_hold}
rhold_sd xdut.xcore.xrefcomp_sd3 0 {r_hold}
* Held, the oscillator cannot run, and 2 us after the release the watchdog would reset the
* macro and restart the bias inside the measuring window; the bias enable and the phase release
* are held high as well, over the sequencer's output buffers.
rhold_ben xdut.bias_en vdd {r_hold}
rhold_prst xdut.phase_rst_b vdd {r_hold}

.control
save v(xdut.xcore.vh) v(xdut.xcore.vl) v(ready)
tran 0.1n 6u 0 0.6n
meas tran vh_mean avg v(xdut.xcore.vh) from=4u to=6u
meas tran vl_mean avg v(xdut.xcore.vl) from=4u to=6u
.endc
.end
