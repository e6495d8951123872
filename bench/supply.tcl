#!/usr/bin/env tclsh
# supply: trimmed at 27 C, then VDD held at 1.80, 1.62 and 1.98 V in one transient.
source [file join [file dirname [info script]] lib.tcl]

# A design review may force the code with --at code=N, which skips the trim step.
if {[info exists ::env(SIGNOFF_CODE)]} {
    set code $::env(SIGNOFF_CODE)
    if {![string is double -strict $code] || $code != int($code) || $code < 0 || $code > 63} {
        fail "code $code is not a TRIM code"
    }
    set code [expr {int($code)}]
    puts "code = $code"
} else {
    lassign [trim_step] code
}

# Each later level holds 2.5 us, a 0.5 us settling time and a 2.0 us window of more than
# 6 periods; steps take 100 ns.
set source "vvdd vdd 0 pwl(0 1.8 4.3u 1.8 4.4u 1.62 6.9u 1.62 7.0u 1.98 9.5u 1.98)"
write_deck supply [macro_body $code 9.5u $source]
run_deck supply
set file [file join $::env(SIGNOFF_DIR) supply.txt]
file rename -force [file join $::env(SIGNOFF_DIR) wave.txt] $file
set t_ready [after_ready $file 1.8]
set f180 [file_mhz $file 1.8 [expr {$t_ready + $::settle}] 4.3u $::periods]
set f162 [file_mhz $file 1.62 4.9u 6.9u $::periods]
set f198 [file_mhz $file 1.98 7.5u 9.5u $::periods]
set deviation [expr {100 * max(abs($f162 / $f180 - 1), abs($f198 / $f180 - 1))}]
puts [format "f162_mhz = %.5f\nf180_mhz = %.5f\nf198_mhz = %.5f" $f162 $f180 $f198]
puts [format "dev_pct = %.4f" $deviation]
