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
set runts 0
foreach pulse $pulses {
    if {[is_runt $pulse $period]} { incr runts }
}
set first [first_correct_rise $pulses $period 0]
if {$first eq ""} {
    puts stderr "error: no correct CLK edge in $file"
    exit 1
}
puts [format "first_edge_us = %.4f" [expr {$first * 1e6}]]
puts "runts = $runts"
