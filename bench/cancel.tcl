#!/usr/bin/env tclsh
# cancel: trimmed at 27 C, then the comparator tails at full and at half bias.
source [file join [file dirname [info script]] lib.tcl]

set code [trim_step]
set vdd $::env(SIGNOFF_VDD)
foreach scale {1 0.5} name {cancel_full cancel_half} {
    write_deck $name [macro_body $code 8.2u "" "cmp_scale=$scale"]
    run_deck $name
    set f($scale) [clock_mhz $name $vdd]
}
puts [format "f_full_mhz = %.5f\nf_half_mhz = %.5f" $f(1) $f(0.5)]
puts [format "shift_pct = %.4f" [expr {100 * abs($f(0.5) / $f(1) - 1)}]]
