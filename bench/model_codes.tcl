#!/usr/bin/env tclsh
# model_codes: the model against the transistors over the code range and across the trim tree's
# larger carries, at codes 32, 31, 47, 48, 63 and 0 in that order, in one transient at 27 C and
# the corner's supply. The macro starts at code 32 and is measured once vh has settled after
# READY; each later code is measured once vh has come within 0.5 mV of its settled value, a
# wait that the ladder's own block deck gives for that step. The model is
# fed by the block decks alone and is not calibrated on the run.
source [file join [file dirname [info script]] lib.tcl]

set vdd $::env(SIGNOFF_VDD)
lassign [model_trim] - f p
set codes {32 31 47 48 63 0}
write_deck model_codes [macro_netlist 32] 27
session_open model_codes
set t_ready [session_ready $vdd]
set from [session_settled $vdd [expr {$t_ready + $::settle}] [expr {1e-6 / [lindex $f 32]}]]
set previous 32
set worst 0.0
foreach code $codes {
    if {$code != $previous} {
        for {set bit 0} {$bit < 6} {incr bit} {
            session_send "alter vtrim$bit dc = [expr {(($code >> $bit) & 1) * $vdd}]"
        }
        set from [expr {$::session(now) + [ladder_settle $previous $code]}]
        set previous $code
    }
    set model($code) [lindex $f $code]
    set tran($code) [session_mhz $vdd $from $::periods [expr {1e-6 / $model($code)}]]
    set error [expr {100 * ($tran($code) / $model($code) - 1)}]
    puts [format "f_model_%d_mhz = %.5f\nf_tran_%d_mhz = %.5f\nerr_%d_pct = %.4f" \
        $code $model($code) $code $tran($code) $code $error]
    set worst [expr {max($worst, abs($error))}]
}
session_close
puts [format "sim_us = %.3f" [expr {$::session(now) * 1e6}]]
foreach {low high} {31 32 47 48} {
    puts [format "step_%d_%d_model_pct = %.4f" $low $high [expr {100 * ($model($low) / $model($high) - 1)}]]
    puts [format "step_%d_%d_tran_pct = %.4f" $low $high [expr {100 * ($tran($low) / $tran($high) - 1)}]]
}
puts [format "err_max_pct = %.4f" $worst]
