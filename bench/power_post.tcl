#!/usr/bin/env tclsh
# Post step of the power bench: adds the sequencer's share from its Liberty figures.
set log [file join $::env(SIGNOFF_DIR) run.log]
set seq [file join [file dirname [info script]] .. build seq seq_power.txt]
foreach {path names} [list $log {idd_active_analog_ua idd_pd_analog_ua} $seq {seq_active_ua seq_leak_ua seq_pd_clock_ua}] {
    if {![file readable $path]} {
        puts stderr "error: $path is missing (run make seq-power first)"
        exit 1
    }
    set text [read [set channel [open $path]]]
    close $channel
    foreach name $names {
        if {![regexp -line "^$name\\s*=\\s*(\\S+)" $text -> value] || ![string is double -strict $value]} {
            puts stderr "error: no figure $name in $path"
            exit 1
        }
        set figure($name) $value
    }
}
puts [format "idd_active_ua = %.3f" [expr {$figure(idd_active_analog_ua) + $figure(seq_active_ua)}]]
puts [format "idd_pd_ua = %.4f" [expr {$figure(idd_pd_analog_ua) + $figure(seq_leak_ua)}]]
puts [format "seq_active_ua = %.3f" $figure(seq_active_ua)]
puts [format "seq_leak_ua = %.4f" $figure(seq_leak_ua)]
puts [format "seq_pd_clock_ua = %.4f" $figure(seq_pd_clock_ua)]
