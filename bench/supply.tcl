#!/usr/bin/env tclsh
# supply: trimmed at 27 C, then VDD held at 1.80, 1.62 and 1.98 V in one transient.
source [file join [file dirname [info script]] lib.tcl]

set code [trim_step]

# Each level holds 5.8 us, a 0.5 us settling time and a 5.3 us window of 21 periods; steps
# take 100 ns.
set source "vvdd vdd 0 pwl(0 1.8 8.4u 1.8 8.5u 1.62 14.3u 1.62 14.4u 1.98 20.2u 1.98)"
write_deck supply [macro_body $code 20.2u $source]
run_deck supply
set f180 [clock_mhz supply 1.8 "" 8.4u]
set file [file join $::env(SIGNOFF_DIR) supply.txt]
foreach {name vdd from to} {f162 1.62 9.0u 14.3u f198 1.98 14.9u 20.2u} {
    if {[catch {::clockmeas::measure $file --signal clk --vdd $vdd --from $from --to $to --min-cycles 20} figures]} {
        fail "supply at $vdd V: $figures"
    }
    set $name [dict get $figures freq_mhz]
}
set deviation [expr {100 * max(abs($f162 / $f180 - 1), abs($f198 / $f180 - 1))}]
puts [format "f162_mhz = %.5f\nf180_mhz = %.5f\nf198_mhz = %.5f" $f162 $f180 $f198]
puts [format "dev_pct = %.4f" $deviation]
