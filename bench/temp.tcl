#!/usr/bin/env tclsh
# temp: the model's code from the block decks at 27 C, then the macro at that code at 27, -40,
# 85 and 125 C and the corner's supply.
source [file join [file dirname [info script]] lib.tcl]

lassign [model_trim] code
puts "code = $code"
set simulated 0
foreach temp {27 -40 85 125} {
    set f($temp) [macro_mhz temp_[string map {- m} $temp] $code $temp]
    set simulated [expr {$simulated + $::session(now)}]
}
puts [format "sim_us = %.3f" [expr {$simulated * 1e6}]]
foreach temp {-40 27 85 125} {
    puts [format "f_%s_mhz = %.5f" [string map {- m} $temp] $f($temp)]
}

# Largest deviation, and first- and second-order terms fitted through -40, 27 and 125 C
set deviation 0
foreach temp {-40 85 125} {
    set deviation [expr {max($deviation, abs($f($temp) / $f(27) - 1))}]
}
set low [expr {$f(-40) / $f(27) - 1}]
set high [expr {$f(125) / $f(27) - 1}]
set second [expr {($high / 98.0 + $low / 67.0) / 165.0}]
set first [expr {$high / 98.0 - $second * 98.0}]
puts [format "dev_pct = %.4f" [expr {100 * $deviation}]]
puts [format "tc1_ppm = %.2f\ntc2_ppm = %.4f" [expr {1e6 * $first}] [expr {1e6 * $second}]]
