moonrise-osc por_flop: lowest supply in a dip that a sequencer flop survives
.param vdd=1.8 vmin=0.5 edge=0.1u hold=1u
.param ramp={(vdd-vmin)*edge}
.csparam tstop={3u+2*vdd*edge+hold}
.csparam tread={3u+2*vdd*edge+hold-10n}

* SUPPLY
* The dip starts at 1 us, with edges of edge seconds per volt.
vsup sup 0 pwl(0 {vdd} 1u {vdd} {1u+ramp} {vmin} {1u+ramp+hold} {vmin} {1u+2*ramp+hold} {vdd})

* CONTROLS
* Unit-level steps, scaled by the dipping supply below, because the flop's drivers share it.
vrst rst_ctl 0 pwl(0 0 0.1u 0 0.101u 1)
vone one_ctl 0 pwl(0 1 0.4u 1 0.401u 0)
vzero zero_ctl 0 pwl(0 0 0.4u 0 0.401u 1)
vpulse pulse_ctl 0 pwl(0 0 0.2u 0 0.201u 1 0.3u 1 0.301u 0)
vstep step_ctl 0 pwl(0 0 0.2u 0 0.201u 1)
brst reset_b 0 v = v(sup)*v(rst_ctl)
bone d_one 0 v = v(sup)*v(one_ctl)
bzero d_zero 0 v = v(sup)*v(zero_ctl)
bpulse clk_low 0 v = v(sup)*v(pulse_ctl)
bstep clk_high 0 v = v(sup)*v(step_ctl)

* FLOPS
* Each stores one level and then sees the other on D through the dip, with CLK left low or high.
xq1l clk_low d_one reset_b 0 0 sup sup q1l sky130_fd_sc_hd__dfrtp_1
xq1h clk_high d_one reset_b 0 0 sup sup q1h sky130_fd_sc_hd__dfrtp_1
xq0l clk_low d_zero reset_b 0 0 sup sup q0l sky130_fd_sc_hd__dfrtp_1
xq0h clk_high d_zero reset_b 0 0 sup sup q0h sky130_fd_sc_hd__dfrtp_1
cq1l q1l 0 2f
cq1h q1h 0 2f
cq0l q0l 0 2f
cq0h q0h 0 2f

.control
* No maximum step: with one, every second run after reset stopped at its last point with a
* timestep too small.
save v(sup) v(q1l) v(q1h) v(q0l) v(q0h)
let highest_loss = -1
let level = 0
while level < 1.001
  alterparam vmin = $&level
  reset
  tran 1n $&tstop
  let lost = 0
  meas tran q1l_end find v(q1l) at=$&tread
  meas tran q1h_end find v(q1h) at=$&tread
  meas tran q0l_end find v(q0l) at=$&tread
  meas tran q0h_end find v(q0h) at=$&tread
  let vdd_end = v(sup)[length(v(sup)) - 1]
  if q1l_end < vdd_end/2
    let lost = lost + 1
  end
  if q1h_end < vdd_end/2
    let lost = lost + 1
  end
  if q0l_end > vdd_end/2
    let lost = lost + 1
  end
  if q0h_end > vdd_end/2
    let lost = lost + 1
  end
  echo "dip to $&level V: $&lost of 4 flops lost their state"
  if lost > 0
    let highest_loss = level
  end
  let level = level + 0.05
end
echo "loss_v = $&highest_loss"
.endc
.end
