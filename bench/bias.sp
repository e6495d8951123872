mr_bias start-up, loop gain and power-down
.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/mr_bias.spice
* Gear integration, because the trapezoidal rule makes the ladder current alternate by 2 % from step to step.
.option method=gear

* MIRROR UNITS
.subckt unit_cascode out vbp vbpc vdd
xlower mid vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
xupper out vbpc mid vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends unit_cascode

.subckt unit_plain out vbp vdd
xlower out vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends unit_plain

* SUPPLIES
* The loads run from vddl, so i(vdd) is the block's own current. Both dip to 0.8 V at 7 us for 1 us.
vdd vdd 0 pwl(0 {vdd} 7u {vdd} 7.01u 0.8 8.01u 0.8 8.02u {vdd})
vddl vddl 0 pwl(0 {vdd} 7u {vdd} 7.01u 0.8 8.01u 0.8 8.02u {vdd})

* ENABLE
* High at 2 us after a settled power-down, low again at 12 us for the leakage window.
* vens lifts bias_en for the DC analyses that follow the transient.
ven en_pwl 0 pwl(0 0 2u 0 2.001u {vdd} 7u {vdd} 7.01u 0.8 8.01u 0.8 8.02u {vdd} 12u {vdd} 12.001u 0)
vens en_drive en_pwl 0
ren en_drive bias_en 1k

xdut vdd 0 bias_en vbp vbpc vbp_t ladder vbp_ctat vbn_ptat bias_ok mr_bias

* LADDER LOAD
* The IL leg and the bias block's ladder top share meet at the ladder.
xl1 ladder vbp vbpc vddl unit_cascode
xl2 ladder vbp vbpc vddl unit_cascode
vil ladder ladder_res 0
xrl ladder_res 0 0 sky130_fd_pr__res_high_po w=0.35 l=100

* CAPACITOR CURRENT LEGS AND THE PRECHARGE LEG
* Legs A and B of the mirror, and the four units of the ladder precharge, which sit on the line
* in power-down and while the bias starts.
xc1a leg1 vbp vbpc vddl unit_cascode
xc1b leg1 vbp vbpc vddl unit_cascode
xc1c leg1 vbp vbpc vddl unit_cascode
xc1d leg1 vbp vbpc vddl unit_cascode
vic leg1 leg1_res 0
xrc1 leg1_res 0 0 sky130_fd_pr__res_high_po w=0.35 l=40
xc2a leg2 vbp vbpc vddl unit_cascode
xc2b leg2 vbp vbpc vddl unit_cascode
xc2c leg2 vbp vbpc vddl unit_cascode
xc2d leg2 vbp vbpc vddl unit_cascode
xrc2 leg2 0 0 sky130_fd_pr__res_high_po w=0.35 l=40
xc3a leg3 vbp vbpc vddl unit_cascode
xc3b leg3 vbp vbpc vddl unit_cascode
xc3c leg3 vbp vbpc vddl unit_cascode
xc3d leg3 vbp vbpc vddl unit_cascode
xrc3 leg3 0 0 sky130_fd_pr__res_high_po w=0.35 l=40

* COMPARATOR TAILS
xt1a tail1 vbp_t vddl unit_plain
xt1b tail1 vbp_t vddl unit_plain
xt1c tail1 vbp_t vddl unit_plain
xt1d tail1 vbp_t vddl unit_plain
vit1 tail1 0 1.2
xt2a tail2 vbp_t vddl unit_plain
xt2b tail2 vbp_t vddl unit_plain
xt2c tail2 vbp_t vddl unit_plain
xt2d tail2 vbp_t vddl unit_plain
vit2 tail2 0 1.2

* BIAS_OK RECEIVER
xbuf bias_ok 0 0 vddl vddl ok_buffered sky130_fd_sc_hd__buf_1

* WIRING
cw1 vbp 0 20f
cw2 vbp_ctat 0 20f
cw6 vbn_ptat 0 20f
cw3 vbp_t 0 20f
cw4 vbpc 0 20f
cw5 bias_ok 0 20f

* LOOP BREAK
* Both sources stay behind 1 TOhm during the transient and are connected only for the loop-gain points.
rfn vbn_ptat nbias_force 1e12
vfn nbias_force 0 0
rfp xdut.pbias pbias_force 1e12
vfp pbias_force 0 0

.control
save v(vdd) v(bias_en) v(bias_ok) v(ladder_res) v(vbp) v(vbp_ctat) v(vbp_t) v(vbpc) v(xl1.mid) v(xdut.c_mid1)
save v(vbn_ptat) v(xdut.pbias) i(vil) i(vic) i(vit1) i(vdd)
save @m.xl1.xlower.msky130_fd_pr__pfet_01v8[vdsat] @m.xl1.xupper.msky130_fd_pr__pfet_01v8[vdsat]

* POWER-DOWN, START-UP, DIP, POWER-DOWN
tran 2n 15u
let supply = v(vdd)[0]
let half = supply/2
let dip_mark = 0.9*supply
meas tran il_end avg i(vil) from=6.5u to=7u
meas tran ic_end avg i(vic) from=6.5u to=7u
meas tran tail_end avg i(vit1) from=6.5u to=7u
meas tran ladder_end avg v(ladder_res) from=6.5u to=7u
meas tran idd_on avg i(vdd) from=6.5u to=7u
meas tran idd_off avg i(vdd) from=14u to=15u
meas tran off_vbp find v(vbp) at=14.9u
meas tran off_ctat find v(vbp_ctat) at=14.9u
meas tran off_t find v(vbp_t) at=14.9u
meas tran off_cascode find v(vbpc) at=14.9u
meas tran off_ok find v(bias_ok) at=14.9u
* Times come from vector minima and maxima, which cannot fail. A missing edge gives a time near 1 s.
let settle = abs(i(vil)/il_end - 1)*(time lt 7u)
let en_high = v(bias_en) gt half
let en_time = vecmin(time*en_high + 1 - en_high)
let unsettled = settle gt 0.05
let settle_time = vecmax(time*unsettled)
let ok_high = v(bias_ok) gt half
let ok_rise = vecmin(time*ok_high + 1 - ok_high)
let dip = (v(vdd) lt dip_mark)*(time gt 5u)
let dip_time = vecmin(time*dip + 1 - dip)
let ok_low = (v(bias_ok) lt 0.4)*(time gt dip_time)
let ok_fall = vecmin(time*ok_low + 1 - ok_low)
* A block that stays at zero current has settled at once on its own final value, so a final IL
* under a quarter of the 5 uA design value counts as never started.
let started = il_end gt 1.25u
let start_us = started*(settle_time - en_time)*1e6 + (1 - started)*1e6
let il_ua = il_end*1e6
let il_r = ladder_end
let ic_ua = ic_end*1e6
let ic_il = ic_end/il_end
let tail_ua = tail_end*1e6/4
let idd_ua = -idd_on*1e6
let leak_ua = -idd_off*1e6
let ok_rise_us = (ok_rise - en_time)*1e6
let ok_fall_ns = (ok_fall - dip_time)*1e9
let off_low = off_vbp
let off_low = (off_low + off_ctat - abs(off_low - off_ctat))/2
let off_low = (off_low + off_t - abs(off_low - off_t))/2
let off_low = (off_low + off_cascode - abs(off_low - off_cascode))/2
let off_gate_mv = (supply - off_low)*1e3
let off_ok_v = off_ok
print start_us il_ua il_r ic_ua ic_il tail_ua idd_ua leak_ua ok_rise_us ok_fall_ns off_gate_mv off_ok_v

* OPERATING POINT AND HEADROOM
alter vens dc = tran1.supply
op
let vsg_v = v(vdd) - v(vbp)
let vbpc_v = v(vbpc)
let sat_margin_mv = (v(vdd) - v(xl1.mid) - @m.xl1.xlower.msky130_fd_pr__pfet_01v8[vdsat])*1e3
let ref_margin_mv = (v(xdut.c_mid1) - v(vbp) - @m.xl1.xupper.msky130_fd_pr__pfet_01v8[vdsat])*1e3
let out_max_v = v(xl1.mid) - @m.xl1.xupper.msky130_fd_pr__pfet_01v8[vdsat]
print vsg_v vbpc_v sat_margin_mv ref_margin_mv out_max_v
let tail_full = i(vit1)
let nbias_low = v(vbn_ptat) - 2m
let nbias_high = v(vbn_ptat) + 2m
let pbias_low = v(xdut.pbias) - 2m
let pbias_high = v(xdut.pbias) + 2m
let step = 2m

* LOOP GAIN
* DC loop gain of the beta multiplier at its operating point. nbias is held by vfn to get
* d(pbias)/d(nbias), then pbias is held by vfp to get d(nbias)/d(pbias). Each held node drives only
* gates on the far side of the loop, so the product of the two is the return ratio.
alter rfn r = 1
dc vfn $&nbias_low $&nbias_high $&step
let gain_np = (v(xdut.pbias)[2] - v(xdut.pbias)[0])/(v(vbn_ptat)[2] - v(vbn_ptat)[0])
alter rfn r = 1e12
alter rfp r = 1
dc vfp $&op1.pbias_low $&op1.pbias_high $&op1.step
let gain_pn = (v(vbn_ptat)[2] - v(vbn_ptat)[0])/(v(xdut.pbias)[2] - v(xdut.pbias)[0])
let loop_gain = gain_pn*dc1.gain_np
print loop_gain

* HALF COMPARATOR BIAS
alterparam mr_bias cmp_scale=0.5
reset
alter vens dc = tran1.supply
op
let tail_half = i(vit1)/op1.tail_full
print tail_half
.endc
.end
