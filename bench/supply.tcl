#!/usr/bin/env tclsh
# supply: the model's code from the block decks at 27 C, then the macro at the corner's
# temperature in one transient, with VDD at 1.80, 1.62 and 1.98 V.
source [file join [file dirname [info script]] lib.tcl]

# A design review may force the code with --at code=N, which skips the model.
if {[info exists ::env(SIGNOFF_CODE)]} {
    set code $::env(SIGNOFF_CODE)
    if {![string is double -strict $code] || $code != int($code) || $code < 0 || $code > 63} {
        fail "code $code is not a TRIM code"
    }
    set code [expr {int($code)}]
} else {
    lassign [model_trim] code
}
puts "code = $code"

# LEVELS
# VDD moves in 100 ns. The bias and the ladder follow the supply with the ladder's own time
# constant, so every window, the first after READY too, opens once vh has settled.
set ramp 0.1e-6
set source "vvdd vdd 0 pwl(0 1.8 1 1.8)"
write_deck supply [macro_netlist $code $source]
session_open supply
set t_ready [session_ready 1.8]
set from [session_settled 1.8 [expr {$t_ready + $::settle}] 250e-9]
set f(1.80) [session_mhz 1.8 $from $::periods 250e-9]
set points {0 1.8}
set level 1.8
foreach next {1.62 1.98} {
    set start $::session(now)
    lappend points $start $level [expr {$start + $ramp}] $next
    session_send "alter @vvdd\[pwl\] = \[ [join $points] 1 $next \]"
    set period [expr {1e-6 / $f(1.80)}]
    set from [session_settled $next [expr {$start + $ramp + $period}] $period]
    puts [format "wait_%s_us = %.4f" $next [expr {($from - $start) * 1e6}]]
    set f($next) [session_mhz $next $from $::periods $period]
    set level $next
}
session_close
puts [format "sim_us = %.3f" [expr {$::session(now) * 1e6}]]

set deviation [expr {100 * max(abs($f(1.62) / $f(1.80) - 1), abs($f(1.98) / $f(1.80) - 1))}]
puts [format "f162_mhz = %.5f\nf180_mhz = %.5f\nf198_mhz = %.5f" $f(1.62) $f(1.80) $f(1.98)]
puts [format "dev_pct = %.4f" $deviation]
