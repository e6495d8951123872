moonrise-osc cmp_delay: comparator delays at both slopes, full and half tail bias
.include ../spice/mr_cmp.spice
.param vdd=1.8 slope=6.9e6

* SUPPLY AND TAIL BIAS
vvdd vdd 0 {vdd}
xbfull vbp_full vbp_full vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
ibfull vbp_full 0 2.5u
xbhalf vbp_half vbp_half vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
ibhalf vbp_half 0 1.25u

* RAMPS
* Phase one: 0 to 0.3 V at 2Ic/C (6.9 mV/ns) against VL = 0.15 V.
* Phase two: 0.3 to 0.6 V at Ic/C against VH = 0.5 V.
vvl vl 0 0.15
vvh vh 0 0.5
vr1 ramp1 0 pwl(0 0 5n 0 {5n+0.3/slope} 0.3)
vr2 ramp2 0 pwl(0 0.3 5n 0.3 {5n+0.6/slope} 0.6)
x1f vdd 0 ramp1 vl vbp_full o1f mr_cmp
x2f vdd 0 ramp2 vh vbp_full o2f mr_cmp
x1h vdd 0 ramp1 vl vbp_half o1h mr_cmp
x2h vdd 0 ramp2 vh vbp_half o2h mr_cmp
xl1f o1f 0 0 vdd vdd n1f sky130_fd_sc_hd__buf_1
xl2f o2f 0 0 vdd vdd n2f sky130_fd_sc_hd__buf_1
xl1h o1h 0 0 vdd vdd n1h sky130_fd_sc_hd__buf_1
xl2h o2h 0 0 vdd vdd n2h sky130_fd_sc_hd__buf_1

.control
tran 10p 100n
meas tran t_vl when v(ramp1)=0.15 rise=1
meas tran t_vh when v(ramp2)=0.5 rise=1
meas tran t1f when v(o1f)=0.8 rise=1
meas tran t2f when v(o2f)=0.8 rise=1
meas tran t1h when v(o1h)=0.8 rise=1
meas tran t2h when v(o2h)=0.8 rise=1
let td1_full_ns = 1e9*(t1f - t_vl)
let td2_full_ns = 1e9*(t2f - t_vh)
let td1_half_ns = 1e9*(t1h - t_vl)
let td2_half_ns = 1e9*(t2h - t_vh)
let residual_full_ns = td2_full_ns - td1_full_ns
let residual_half_ns = td2_half_ns - td1_half_ns
let residual_move_ns = residual_half_ns - residual_full_ns
print td1_full_ns td2_full_ns td1_half_ns td2_half_ns residual_full_ns residual_half_ns residual_move_ns
.endc
.end
