#!/usr/bin/env tclsh
# Post step of the osc and core benches: period, duty and half-period counts after READY.
# The argument names the waveform file (osc.txt when none is given).
source [file join [file dirname [info script]] .. meas clock.tcl]
source [file join [file dirname [info script]] pulses.tcl]

set file [file join $::env(SIGNOFF_DIR) [expr {[llength $argv] ? [lindex $argv 0] : "osc.txt"}]]
set vdd $::env(SIGNOFF_VDD)
set ready [after_ready $file $vdd]
set figures [::clockmeas::measure $file --signal clk --vdd $vdd --from $ready \
    --cmp1 xdut.cmp1 --cmp2 xdut.cmp2 --min-cycles 20]
puts [::clockmeas::report $figures]
puts [format "ready_us = %.4f" [expr {$ready * 1e6}]]

# FIRST PERIOD AFTER READY
# The first whole CLK period after READY against the mean of the last four periods of the run,
# where the ladder has settled.
set rises {}
foreach edge [clock_edges $file clk $vdd] {
    lassign $edge at rising
    if {$rising && $at >= $ready} {
        lappend rises $at
    }
}
if {[llength $rises] < 10} {
    puts stderr "error: [llength $rises] CLK rises after READY, fewer than 10"
    exit 1
}
set first [expr {[lindex $rises 1] - [lindex $rises 0]}]
set settled [expr {([lindex $rises end] - [lindex $rises end-4]) / 4.0}]
puts [format "first_period_pct = %.4f" [expr {100 * abs($first / $settled - 1)}]]
