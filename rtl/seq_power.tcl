if {[info exists env(PDK_ROOT)]} {
  set pdk_root $env(PDK_ROOT)
} else {
  set pdk_root /opt/pdk
}
set lib_dir $pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/lib
set netlist build/seq/mr_seq_synth.v
set report_file build/seq/seq_power.json

proc fail {message} {
  puts stderr "seq_power: $message"
  exit 1
}

# Total row of one column of report_power, in W
proc total_power {corner column} {
  global report_file
  report_power -corner $corner -format json -digits 6 > $report_file
  set channel [open $report_file]
  set text [read $channel]
  close $channel
  set number {[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?}
  if {![regexp "\"Total\": \{\[^\}\]*\"$column\": ($number)" $text -> value]} {
    fail "no $column power at corner $corner"
  }
  return $value
}

# DESIGN
define_corners tt ff
if {[catch {
  read_liberty -corner tt $lib_dir/sky130_fd_sc_hd__tt_025C_1v80.lib
  read_liberty -corner ff $lib_dir/sky130_fd_sc_hd__ff_100C_1v95.lib
  read_verilog $netlist
  link_design mr_seq
} message]} {
  fail $message
}

# CLOCKS
create_clock -name clkref  -period 250 [get_ports clkref]

# CLOCKING IN POWER-DOWN
# EN low with the state machine resting in OFF: CLKREF runs, the raw clock and the comparators
# stand still, every flop holds its reset state and the CLKREF gate is shut. The figure is the
# switching and internal power at the ff corner, without leakage. Only CLKREF is a clock yet.
set_power_activity -input_ports {en bias_ok por_b raw_clk cmp1 cmp2} -activity 0 -duty 0
foreach pin [get_pins */Q] {
  set_power_activity -pins $pin -activity 0 -duty 0
}
set pd_w [expr {[total_power ff total] - [total_power ff leakage]}]

# Each comparator gives two pulses per raw_clk period, 8 MHz on average.
create_clock -name raw_clk -period 250 [get_ports raw_clk]
create_clock -name cmp1    -period 125 [get_ports cmp1]
create_clock -name cmp2    -period 125 [get_ports cmp2]
set_clock_groups -asynchronous -group clkref -group raw_clk -group cmp1 -group cmp2

# ACTIVITY AFTER READY
# Each flop output is given its steady activity (transitions per CLKREF period
# of 250 ns) and duty while the clock runs, so that OpenSTA does not guess them
# from its own propagation. The pulse counters advance by two every period and
# their samples stay even. The watchdog divider changes once per period and its
# synchroniser and idle counter follow. The control inputs are high and static,
# and every other flop holds its state.
set_power_activity -input_ports {en bias_ok por_b} -activity 0 -duty 1
array set flop_activity {
  count1[0] {2.0 0.5}  count1[1] {1.0 0.5}  count1[2] {0.5 0.5}
  count2[0] {2.0 0.5}  count2[1] {1.0 0.5}  count2[2] {0.5 0.5}
  seen1[0]  {0 0}      seen1[1]  {1.0 0.5}  seen1[2]  {0.5 0.5}
  seen2[0]  {0 0}      seen2[1]  {1.0 0.5}  seen2[2]  {0.5 0.5}
  divider[0] {1.0 0.5} divider[1] {0.5 0.5}
  divider_sync[0] {0.5 0.5} divider_sync[1] {0.5 0.5} divider_last {0.5 0.5}
  idle[0] {1.0 0.5}    idle[1] {0 0}        idle[2] {0 0}
  a_clean   {0 1}      b_clean   {0 1}      b_started {0 1}
  fault1    {0 0}      fault2    {0 0}
  gate_en   {0 1}      ready     {0 1}
  en_sync[0] {0 1}     en_sync[1] {0 1}
  bias_sync[0] {0 1}   bias_sync[1] {0 1}
  fault_sync[0] {0 0}  fault_sync[1] {0 0}
  gate_sync[0] {0 1}   gate_sync[1] {0 1}
  state[0]  {0 0}      state[1]  {0 1}      state[2]  {0 0}
  dwell[0]  {0 1}      dwell[1]  {0 1}
  bias_en   {0 1}      phase_rst_b {0 1}    run_req   {0 1}
  gate_keep {0 1}      ready_keep  {0 1}    stalled {0 0}
  clock_on  {0 1}
}
foreach pin [get_pins */Q] {
  set net [get_full_name [get_nets -of_objects $pin]]
  if {![info exists flop_activity($net)]} {
    fail "no activity given for flop output $net"
  }
  lassign $flop_activity($net) activity duty
  set_power_activity -pins $pin -density [expr {$activity / 250.0}] -duty $duty
}
set active_w [total_power tt total]

# LEAKAGE
# Every pin is taken high half of the time, so that the state-dependent
# leakage of each cell is averaged over all its states.
set_power_activity -global -activity 0 -duty 0.5
set leak_w [total_power ff leakage]

puts [format "seq_leak_ua = %.4f" [expr {$leak_w / 1.95 * 1e6}]]
puts [format "seq_active_ua = %.3f" [expr {$active_w / 1.8 * 1e6}]]
puts [format "seq_pd_clock_ua = %.4f" [expr {$pd_w / 1.95 * 1e6}]]
exit 0
