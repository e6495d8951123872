moonrise-osc ladder_top: VL and VH at code 63 from the bias, mirror and ladder alone
.include ../spice/mr_bias.spice
.include ../spice/mr_mirror.spice
.include ../spice/mr_ladder.spice
.param vdd=1.62

* SUPPLY, BIAS AND MIRROR
* The capacitor legs run into resistors so that the mirror carries its own load.
vvdd vdd 0 {vdd}
ven bias_en 0 {vdd}
xbias vdd 0 bias_en vbp_l vbp_c vbpc vbp_t bias_ok mr_bias
xmirror vdd 0 vbp_l vbp_c vbpc top leg_a leg_b mr_mirror
rleg_a leg_a 0 20k
rleg_b leg_b 0 20k

* LADDER AT CODE 63
xtop vdd 0 top vl vh63 hi hi hi hi hi hi lo lo lo lo lo lo mr_ladder
vhi hi 0 {vdd}
vlo lo 0 0

.control
tran 10n 20u
meas tran vl find v(vl) at=19.9u
meas tran vh63 find v(vh63) at=19.9u
.endc
.end
