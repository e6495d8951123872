#!/usr/bin/env tclsh
# model: the real-number model's parameters from this corner's block decks, and its 64-code
# sweep, with no macro transient. It prints what the trim bench gives the model, and
# tlog_skew_ns, the larger gap between the two logic paths behind a side's firings.
source [file join [file dirname [info script]] lib.tcl]

lassign [model_trim] code f p
puts [format "tlog_skew_ns = %.4f" [expr {[dict get $p tlog_skew] * 1e9}]]
