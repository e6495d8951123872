#!/usr/bin/env tclsh
# cancel: the model's code from the block decks at 27 C, then the macro at the corner with the
# comparator tails at full and at half bias.
source [file join [file dirname [info script]] lib.tcl]

lassign [model_trim] code
puts "code = $code"
set f(1) [macro_mhz cancel_full $code]
set simulated $::session(now)
set f(0.5) [macro_mhz cancel_half $code "" "cmp_scale=0.5"]
set simulated [expr {$simulated + $::session(now)}]
puts [format "sim_us = %.3f" [expr {$simulated * 1e6}]]
puts [format "f_full_mhz = %.5f\nf_half_mhz = %.5f" $f(1) $f(0.5)]
puts [format "shift_pct = %.4f" [expr {100 * abs($f(0.5) / $f(1) - 1)}]]
