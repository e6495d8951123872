moonrise-osc cmp_dc: comparator common-mode range, tail current against the input level
.include ../spice/mr_cmp.spice
.param vdd=1.8

* SUPPLY AND TAIL BIAS
* One vbp_t unit at 2.5 uA, as the bias block gives it.
vvdd vdd 0 {vdd}
vcmp vdd_cmp 0 {vdd}
xbias vbp_t vbp_t vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
ibias vbp_t 0 2.5u

* INPUTS
* The capacitor input sits 50 mV above the reference (0.0309 of VDD at 1.62 V), beyond any offset, so the
* output stage stays decided and draws no crowbar current.
vcm ref 0 0.3
ediff cap ref vdd 0 0.0309
xdut vdd_cmp 0 cap ref vbp_t out mr_cmp
xload out 0 0 vdd vdd out_load sky130_fd_sc_hd__buf_1

.control
save all @m.xdut.xtail.msky130_fd_pr__pfet_01v8[id]
dc vcm 0.05 0.90 0.005
let i_cmp = -i(vcmp)
meas dc i_mid find i_cmp at=0.3
let ratio = i_cmp/i_mid
* Window from the lowest VL (0.136 V, fast, -40 C) less 50 mV to VH(63) at slow, -40 C
* (0.666 V at 1.62 V) plus 21 mV of overshoot plus 80 mV
meas dc ratio_min min ratio from=0.085 to=0.77
meas dc ratio_max max ratio from=0.085 to=0.77
let tail_var_pct = 100*max(1 - ratio_min, ratio_max - 1)
let tail_vsd = v(vdd) - v(xdut.tail)
meas dc tail_vsd_min min tail_vsd from=0.085 to=0.77
* The tail alone, without the stages that share the supply pin
let i_tail = abs(@m.xdut.xtail.msky130_fd_pr__pfet_01v8[id])
meas dc tail_mid find i_tail at=0.3
let tail_ratio = i_tail/tail_mid
meas dc tail_ratio_min min tail_ratio from=0.085 to=0.77
meas dc tail_ratio_max max tail_ratio from=0.085 to=0.77
let tail_only_pct = 100*max(1 - tail_ratio_min, tail_ratio_max - 1)
print tail_var_pct tail_only_pct
.endc
.end
