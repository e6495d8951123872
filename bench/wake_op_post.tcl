#!/usr/bin/env tclsh
# Post step of wake_op: first correct CLK edge from time zero, and runts.
set here [file dirname [info script]]
source [file join $here .. meas clock.tcl]
source [file join $here pulses.tcl]

set file [file join $::env(SIGNOFF_DIR) wake_op.txt]
set vdd $::env(SIGNOFF_VDD)
set edges [clock_edges $file clk $vdd]
set period [median_period $edges 4e-6 7e-6]
set pulses [clock_pulses $edges]
set runts [count_runts $pulses $period 0]
set first [require_first_rise $pulses $period 0 "time zero" $file]
puts [format "first_edge_us = %.4f" [expr {$first * 1e6}]]
puts "runts = $runts"
