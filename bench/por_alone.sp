moonrise-osc por_alone: one supply dip on the supply-detect reset alone
.param vdd=1.8 top=vdd low=1.0 edge=0.1u hold=1u
.param fall={(top-low)*edge}
.csparam tstop={40u+2*fall+hold+10u}
.csparam ctop={top}

* SUPPLY
* VDD rises to top in 20 us and settles for 20 us, so the reset is released and mem is charged
* before the dip starts at 40 us. The edges take edge seconds per volt.
vvdd vdd 0 pwl(0 0 20u {top} 40u {top} {40u+fall} {low} {40u+fall+hold} {low} {40u+2*fall+hold} {top})

xdut vdd 0 por_b mr_por
vload vdd_load 0 {vdd}
xload por_b 0 0 vdd_load vdd_load por_load sky130_fd_sc_hd__buf_1

.control
save v(vdd) v(por_b) i(vvdd)
tran 1n $&tstop 0 5n
meas tran ready_v find v(por_b) at=39.9u
meas tran i_top avg i(vvdd) from=35u to=39.9u
let idd_ua = -1e6*i_top
print idd_ua

* A reset counts once por_b is 10 mV under half of VDD while VDD is above 0.2 V.
let below = (v(vdd) gt 0.2) * (0.5*v(vdd) - v(por_b))
let above = v(por_b) - 0.5*v(vdd)
meas tran t_fired when below=0.01 rise=1 from=40u
meas tran fired_v find v(vdd) at=t_fired
meas tran t_back when v(vdd)=$&ctop*0.9 rise=1 from=40u
meas tran t_release when above=0 rise=last from=40u
.endc
.end
