#!/usr/bin/env tclsh
# Post step of wake_points: wake time from the second EN rise, runts over the whole run.
set here [file dirname [info script]]
source [file join $here .. meas clock.tcl]
source [file join $here pulses.tcl]

set file [file join $::env(SIGNOFF_DIR) wake_points.txt]
set vdd $::env(SIGNOFF_VDD)
set rises {}
foreach edge [clock_edges $file en $vdd] {
    lassign $edge at rising
    if {$rising} { lappend rises $at }
}
if {[llength $rises] != 2} {
    puts stderr "error: EN should rise twice in $file, not [llength $rises] times"
    exit 1
}
set t_en [lindex $rises 1]
set edges [clock_edges $file clk $vdd]
# The period comes from the first run, between READY (about 2.6 us) and EN falling at 4 us.
set period [median_period $edges 2.9e-6 4.0e-6]
set pulses [clock_pulses $edges]
set runts [count_runts $pulses $period 0]
set first [require_first_rise $pulses $period $t_en "the second EN rise" $file]
puts [format "first_edge_us = %.4f" [expr {($first - $t_en) * 1e6}]]
puts "runts = $runts"
