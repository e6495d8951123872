moonrise-osc por_trip: threshold, hysteresis and current of the supply-detect reset
.param vdd=1.8

* SUPPLY
* 100 us ramps, slow enough for the string and the release delay to follow
vvdd vdd 0 pwl(0 0 100u {vdd} 130u {vdd} 230u 0)

* The load has its own supply, so that vvdd carries the reset circuit alone.
xdut vdd 0 por_b mr_por
vload vdd_load 0 {vdd}
xload por_b 0 0 vdd_load vdd_load por_load sky130_fd_sc_hd__buf_1

.control
save v(vdd) v(por_b) i(vvdd)
tran 10n 230u 0 40n
let above = v(por_b) - 0.5*v(vdd)
meas tran t_rise when above=0 rise=last from=5u to=100u
meas tran t_fall when above=0 fall=1 from=101u
meas tran rise_v find v(vdd) at=t_rise
meas tran fall_v find v(vdd) at=t_fall
let hysteresis_v = rise_v - fall_v
print hysteresis_v
meas tran i_por avg i(vvdd) from=120u to=130u
let idd_ua = -1e6*i_por
print idd_ua
.endc
.end
