#!/usr/bin/env tclsh
# model: the real-number model's parameters from this corner's block decks, and its 64-code
# sweep, with no macro transient. It prints what the trim bench gives the model and, for each
# side, the logic paths' difference tlog2 - tlog1 and the residual d2 - d1 at code 32, which
# adds the comparator's delays at both slopes to the logic behind each firing.
source [file join [file dirname [info script]] lib.tcl]

lassign [model_trim] code f p
set skew 0.0
foreach side {1 2} {
    set logic [expr {[dict get $p tlog2_$side] - [dict get $p tlog1_$side]}]
    set d2 [expr {[lindex [dict get $p td2_$side] 32] + [dict get $p tlog2_$side]}]
    set d1 [expr {[dict get $p td1_$side] + [dict get $p tlog1_$side]}]
    puts [format "tlog_diff%d_ns = %.4f" $side [expr {$logic * 1e9}]]
    puts [format "d_residual%d_ns = %.4f" $side [expr {($d2 - $d1) * 1e9}]]
    set skew [expr {max($skew, abs($logic))}]
}
puts [format "tlog_skew_ns = %.4f" [expr {$skew * 1e9}]]
