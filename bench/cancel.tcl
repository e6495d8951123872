#!/usr/bin/env tclsh
# cancel: trimmed at 27 C, then the comparator tails at full and at half bias.
# Where the corner itself is at 27 C, the trim step's last window is the full-bias run.
source [file join [file dirname [info script]] lib.tcl]

lassign [trim_step] code f_trim
if {$::env(SIGNOFF_TEMP) == 27} {
    set f(1) $f_trim
} else {
    set f(1) [macro_mhz cancel_full $code]
}
set f(0.5) [macro_mhz cancel_half $code "" "cmp_scale=0.5"]
puts [format "f_full_mhz = %.5f\nf_half_mhz = %.5f" $f(1) $f(0.5)]
puts [format "shift_pct = %.4f" [expr {100 * abs($f(0.5) / $f(1) - 1)}]]
