#!/usr/bin/env tclsh
# Figures of the main job from an osc run and a power run, with their units, and the PNG.
# usage: tclsh tools/sim_report.tcl OSC_RUN_DIR POWER_RUN_DIR OUT.png

lassign $argv osc_dir power_dir png
if {[llength $argv] != 3} {
    puts stderr "error: usage: tclsh tools/sim_report.tcl OSC_RUN_DIR POWER_RUN_DIR OUT.png"
    exit 1
}

proc figures_of {path names} {
    if {![file readable $path]} {
        puts stderr "error: $path is missing (the bench did not run or its post step failed)"
        exit 1
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set found {}
    foreach name $names {
        if {![regexp -line "^$name\\s*=\\s*(\\S+)\\s*$" $text -> value] || ![string is double -strict $value]} {
            puts stderr "error: no figure $name in $path"
            exit 1
        }
        dict set found $name $value
    }
    return $found
}

# FIGURES
set osc [figures_of [file join $osc_dir post.log] {freq_mhz duty_pct good_halves bad_halves ready_us}]
set power [figures_of [file join $power_dir post.log] {idd_active_ua}]
puts [format "frequency      %.4f MHz at TRIM 32" [dict get $osc freq_mhz]]
puts [format "duty cycle     %.2f %%" [dict get $osc duty_pct]]
puts [format "clean halves   %d after READY, %d bad" \
    [expr {int([dict get $osc good_halves])}] [expr {int([dict get $osc bad_halves])}]]
puts [format "READY          %.3f us" [dict get $osc ready_us]]
puts [format "active current %.1f uA" [dict get $power idd_active_ua]]

# PLOT
set wave [file join $osc_dir osc.txt]
if {[catch {exec tclsh [file join [file dirname [info script]] plot_osc.tcl] $wave $png} message]} {
    puts stderr "error: $message"
    exit 1
}
puts "plot           $png"
