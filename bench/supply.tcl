#!/usr/bin/env tclsh
# supply: trimmed at 27 C, then VDD held at 1.80, 1.62 and 1.98 V in one transient.
source [file join [file dirname [info script]] lib.tcl]

lassign [trim_step] code

# Each later level holds 3.4 us, a 0.5 us settling time and a 2.9 us window of more than
# 10 periods; steps take 100 ns.
set source "vvdd vdd 0 pwl(0 1.8 5.9u 1.8 6.0u 1.62 9.4u 1.62 9.5u 1.98 12.9u 1.98)"
write_deck supply [macro_body $code 12.9u $source]
run_deck supply
set file [file join $::env(SIGNOFF_DIR) supply.txt]
file rename -force [file join $::env(SIGNOFF_DIR) wave.txt] $file
set t_ready [after_ready $file 1.8]
set f180 [file_mhz $file 1.8 [expr {$t_ready + $::settle}] 5.9u $::periods]
set f162 [file_mhz $file 1.62 6.5u 9.4u $::periods]
set f198 [file_mhz $file 1.98 10.0u 12.9u $::periods]
set deviation [expr {100 * max(abs($f162 / $f180 - 1), abs($f198 / $f180 - 1))}]
puts [format "f162_mhz = %.5f\nf180_mhz = %.5f\nf198_mhz = %.5f" $f162 $f180 $f198]
puts [format "dev_pct = %.4f" $deviation]
