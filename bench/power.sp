moonrise-osc power: active current after READY, power-down current after EN falls
.include ../spice/moonrise_osc.spice
.include pins.inc
.param vdd=1.8 tref=250n tref_delay=37n code=32

* SUPPLY AND ENABLE
vvdd vdd 0 {vdd}
ven en_src 0 pwl(0 0 0.3u 0 0.301u {vdd} 5.3u {vdd} 5.301u 0)
ren en_src en 1k

xdut vdd 0 en clkref trim5 trim4 trim3 trim2 trim1 trim0 clk ready moonrise_osc

.control
save v(clk) v(ready) i(vvdd) v(xdut.bias_en)
tran 0.1n 10.5u 0 0.6n

* ACTIVE
* 8 periods from 3.0 us, after READY (about 2.6 us)
meas tran t_ready when v(ready)=0.8 rise=1
meas tran t_from when v(clk)=0.8 rise=1 from=3u
meas tran t_to when v(clk)=0.8 rise=9 from=3u
meas tran i_active avg i(vvdd) from=t_from to=t_to
let idd_active_analog_ua = -1e6*i_active
print idd_active_analog_ua

* POWER-DOWN
* The shutdown ends with bias_en about 2.4 us after EN falls, so the window starts 4.2 us after.
meas tran i_pd avg i(vvdd) from=9.5u to=10.5u
meas tran pd_bias_en_v find v(xdut.bias_en) at=9.5u
let idd_pd_analog_ua = -1e6*i_pd
print idd_pd_analog_ua
.endc
.end
