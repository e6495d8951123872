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
