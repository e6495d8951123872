#!/usr/bin/env tclsh
# Post step of the wake bench: first correct CLK edge after EN rises, and runts to the end.
set here [file dirname [info script]]
source [file join $here .. meas clock.tcl]
source [file join $here pulses.tcl]

set file [file join $::env(SIGNOFF_DIR) wake.txt]
set vdd $::env(SIGNOFF_VDD)
set en_edges [clock_edges $file en $vdd]
set t_en [first_rise $en_edges]
set t_ready [first_rise [clock_edges $file ready $vdd]]
if {$t_en eq "" || $t_ready eq ""} {
    puts stderr "error: EN or READY never rises in $file"
    exit 1
}
set t_en_fall ""
foreach edge $en_edges {
    lassign $edge at rising
    if {!$rising && $at > $t_en} { set t_en_fall $at; break }
}
if {$t_en_fall eq ""} {
    puts stderr "error: EN never falls in $file"
    exit 1
}

set edges [clock_edges $file clk $vdd]
set period [median_period $edges $t_ready $t_en_fall]
set pulses [clock_pulses $edges]

# RUNTS
# Every CLK rise before READY counts, and every whole pulse after EN rises that is short or
# misses full swing, up to the end of the run (so the shutdown is judged too).
set runts [count_runts $pulses $period $t_en]
foreach edge $edges {
    lassign $edge at rising
    if {$rising && $at > $t_en && $at < $t_ready} { incr runts }
}
set first [require_first_rise $pulses $period $t_en "EN rises" $file]
puts [format "first_edge_us = %.4f" [expr {($first - $t_en) * 1e6}]]
puts "runts = $runts"
puts [format "ready_us = %.4f" [expr {($t_ready - $t_en) * 1e6}]]
puts [format "period_ns = %.3f" [expr {$period * 1e9}]]
