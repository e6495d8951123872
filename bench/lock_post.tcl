#!/usr/bin/env tclsh
# Post step of the lock bench: READY drops and bad halves once the clock runs.
set here [file dirname [info script]]
source [file join $here .. meas clock.tcl]
source [file join $here pulses.tcl]

set file [file join $::env(SIGNOFF_DIR) lock.txt]
set vdd $::env(SIGNOFF_VDD)
set ready_edges [clock_edges $file ready $vdd]
set t_ready [first_rise $ready_edges]
if {$t_ready eq ""} {
    puts stderr "error: READY never rises in $file"
    exit 1
}
set drops 0
foreach edge $ready_edges {
    lassign $edge at rising
    if {!$rising} { incr drops }
}
set figures [::clockmeas::measure $file --signal clk --vdd $vdd --from $t_ready \
    --cmp1 xdut.cmp1 --cmp2 xdut.cmp2 --min-cycles 150]
puts [::clockmeas::report $figures]
puts "ready_drops = $drops"
puts [format "ready_us = %.4f" [expr {$t_ready * 1e6}]]
