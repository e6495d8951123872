#!/usr/bin/env tclsh
# Post step of the timeout benches: the watchdog's reset after the comparator tails are cut,
# runts on CLK, CLK edges while READY is low, and the first correct edge after the release.
# The argument names the waveform file.
set here [file dirname [info script]]
source [file join $here .. meas clock.tcl]
source [file join $here pulses.tcl]

set file [file join $::env(SIGNOFF_DIR) [lindex $argv 0]]
set vdd $::env(SIGNOFF_VDD)

# STOP AND RELEASE
# The stop pfet's gate falls at the stop and rises again at the release, if there is one.
set t_stop ""
set t_release ""
foreach edge [clock_edges $file stop $vdd] {
    lassign $edge at rising
    if {!$rising && $t_stop eq ""} { set t_stop $at }
    if {$rising && $t_stop ne "" && $t_release eq ""} { set t_release $at }
}
if {$t_stop eq ""} {
    puts stderr "error: the tails are never cut in $file"
    exit 1
}

# RAW_CLK AT THE STOP
lassign [::clockmeas::read_wave $file {xdut.raw_clk}] times columns
set raw_level ""
foreach time $times value [lindex $columns 0] {
    if {$time >= $t_stop} {
        set raw_level [expr {$value > 0.5 * $vdd ? 1 : 0}]
        break
    }
}
set t_end [lindex $times end]
set raw_edges [clock_edges $file xdut.raw_clk $vdd]
set raw_edge ""
foreach edge $raw_edges {
    lassign $edge at
    if {$at < $t_stop} { set raw_edge $at }
}

# READY
# The watchdog's reset is READY's first fall after the stop, and the wake that follows
# ends at READY's next rise.
set t_ready ""
set t_timeout ""
set t_ready_again ""
foreach edge [clock_edges $file ready $vdd] {
    lassign $edge at rising
    if {$rising && $t_ready eq ""} { set t_ready $at }
    if {!$rising && $at > $t_stop && $t_timeout eq ""} { set t_timeout $at }
    if {$rising && $t_timeout ne "" && $t_ready_again eq ""} { set t_ready_again $at }
}
if {$t_ready eq "" || $t_ready > $t_stop} {
    puts stderr "error: READY is not high at the stop in $file"
    exit 1
}
if {$t_timeout eq ""} {
    puts stderr "error: READY never falls after the stop in $file"
    exit 1
}

# RAW_CLK DURING THE STOP
# An edge that still follows the stop (the comparator had decided before its tail was cut)
# is counted, and the level that raw_clk holds at the time-out is the one the gate sees.
set raw_late 0
set raw_at_timeout $raw_level
foreach edge $raw_edges {
    lassign $edge at rising
    if {$at > $t_stop && $at < $t_timeout} {
        incr raw_late
        set raw_at_timeout $rising
    }
}

# CLK
# The median takes the periods before the stop and after the recovery, and is not moved by
# the one long interval between them.
set edges [clock_edges $file clk $vdd]
set period [median_period $edges $t_ready $t_end]
set pulses [clock_pulses $edges]

# RUNTS AND LATE EDGES
# Every CLK rise before the first READY counts as a runt, as in the wake bench. A late edge
# is any CLK crossing from READY's fall to its next rise (or to the end of the run).
set runts [count_runts $pulses $period 0]
set late_rises 0
set late_falls 0
set quiet_end [expr {$t_ready_again eq "" ? $t_end : $t_ready_again}]
foreach edge $edges {
    lassign $edge at rising
    if {$rising && $at < $t_ready} { incr runts }
    if {$at > $t_timeout && $at < $quiet_end} {
        if {$rising} { incr late_rises } else { incr late_falls }
    }
}

puts [format "stop_us = %.4f" [expr {$t_stop * 1e6}]]
puts "raw_clk_at_stop = $raw_level"
if {$raw_edge ne ""} {
    puts [format "since_raw_edge_ns = %.2f" [expr {($t_stop - $raw_edge) * 1e9}]]
}
puts "raw_edges_in_stop = $raw_late"
puts "raw_clk_at_timeout = $raw_at_timeout"
puts [format "timeout_us = %.4f" [expr {($t_timeout - $t_stop) * 1e6}]]
puts "runts = $runts"
puts "late_rises = $late_rises"
puts "late_falls = $late_falls"
puts [format "period_ns = %.3f" [expr {$period * 1e9}]]

# FIRST CORRECT EDGE AFTER THE RELEASE
# Without a release the macro must stay quiet, which the late edges show.
if {$t_release ne ""} {
    set first [require_first_rise $pulses $period $t_release "the release" $file]
    puts [format "release_us = %.4f" [expr {$t_release * 1e6}]]
    puts [format "edge_us = %.4f" [expr {($first - $t_release) * 1e6}]]
}
