#!/usr/bin/env tclsh
# Post step of the recover and recover_points benches: first correct CLK edge after VDD
# returns, and runts. The argument names the waveform file.
set here [file dirname [info script]]
source [file join $here .. meas clock.tcl]
source [file join $here pulses.tcl]

set file [file join $::env(SIGNOFF_DIR) [lindex $argv 0]]
set vdd $::env(SIGNOFF_VDD)

# VDD BACK ABOVE 90 %
lassign [::clockmeas::read_wave $file {vdd}] times columns
set t_low ""
set t_back ""
set before [lindex $columns 0 0]
set time_before [lindex $times 0]
foreach time $times value [lindex $columns 0] {
    if {$t_low eq "" && $value < 0.5 * $vdd} { set t_low $time }
    if {$t_low ne "" && $t_back eq "" && $before < 0.9 * $vdd && $value >= 0.9 * $vdd} {
        set t_back [expr {$time_before + ($time - $time_before) * (0.9 * $vdd - $before) / ($value - $before)}]
    }
    set before $value
    set time_before $time
}
if {$t_back eq ""} {
    puts stderr "error: VDD never dips and returns in $file"
    exit 1
}

set edges [clock_edges $file clk $vdd]
set period [median_period $edges [expr {[lindex $times end] - 2e-6}] [lindex $times end]]
set pulses [clock_pulses $edges]

set runts [count_runts $pulses $period $t_back]
set first [require_first_rise $pulses $period $t_back "VDD returns" $file]
puts [format "edge_us = %.4f" [expr {($first - $t_back) * 1e6}]]
puts "runts = $runts"
puts [format "period_ns = %.3f" [expr {$period * 1e9}]]
