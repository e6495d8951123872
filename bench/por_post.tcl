#!/usr/bin/env tclsh
# Post step of the por_ramp and por_dip benches: how long por_b holds the sequencer, and the
# first correct CLK edge after VDD returns. The argument names the waveform file.
set here [file dirname [info script]]
source [file join $here .. meas clock.tcl]
source [file join $here pulses.tcl]

set file [file join $::env(SIGNOFF_DIR) [lindex $argv 0]]
set vdd $::env(SIGNOFF_VDD)

# SUPPLY EVENTS
# t_start: VDD first under 90 %; t_back: VDD last back above 90 %.
lassign [::clockmeas::read_wave $file {vdd xdut.por_b ready}] times columns
lassign $columns supply por_b ready
set t_start ""
set t_back ""
set before [lindex $supply 0]
set time_before [lindex $times 0]
foreach time $times value $supply {
    if {$t_start eq "" && $value < 0.9 * $vdd} { set t_start $time }
    if {$before < 0.9 * $vdd && $value >= 0.9 * $vdd} {
        set t_back [expr {$time_before + ($time - $time_before) * (0.9 * $vdd - $before) / ($value - $before)}]
    }
    set before $value
    set time_before $time
}
if {$t_start eq "" || $t_back eq ""} {
    puts stderr "error: VDD never falls under and returns above 90 % in $file"
    exit 1
}

# A dip must find the clock running, or it tests no more than a ramp.
set start_index [lsearch -exact -real $times $t_start]
if {$start_index > 0 && [lindex $ready $start_index] < 0.5 * [lindex $supply $start_index]} {
    puts stderr "error: READY is low when VDD starts to fall in $file"
    exit 1
}

# RESET
# The reset is taken as asserted once por_b is under half of the present VDD, with VDD above
# 0.2 V, below which no gate has a defined level. Its release is por_b's last rise through
# half of the nominal VDD.
set t_fired ""
set fired_v ""
foreach time $times value $supply level $por_b {
    if {$time >= $t_start && $value > 0.2 && $level < 0.5 * $value} {
        set t_fired $time
        set fired_v $value
        break
    }
}
set t_release ""
foreach edge [clock_edges $file xdut.por_b $vdd] {
    lassign $edge at rising
    set t_release [expr {$rising ? $at : ""}]
}
# A shallow dip may leave por_b high, and then only the clock's figures are printed.
set fired [expr {$t_fired ne ""}]
if {$fired && ($t_release eq "" || $t_release < $t_fired)} {
    puts stderr "error: por_b is asserted but never released in $file"
    exit 1
}

# CLOCK
set t_ready [after_ready $file $vdd]
set edges [clock_edges $file clk $vdd]
set period [median_period $edges $t_ready [lindex $times end]]
set pulses [clock_pulses $edges]

# An early edge is a CLK rise while READY is under half of the present VDD. Edges of the
# running clock while VDD starts to fall, with READY still high, do not count.
set early 0
set index 0
foreach edge $edges {
    lassign $edge at rising
    if {!$rising || $at <= $t_start || $at >= $t_ready} { continue }
    while {[lindex $times $index] < $at} { incr index }
    if {[lindex $ready $index] < 0.5 * [lindex $supply $index]} { incr early }
}
set runts [count_runts $pulses $period $t_back]
set first [require_first_rise $pulses $period $t_back "VDD returns" $file]

puts "fired = $fired"
if {$fired} {
    puts [format "hold_us = %.4f" [expr {($t_release - $t_back) * 1e6}]]
    puts [format "low_us = %.4f" [expr {($t_release - $t_fired) * 1e6}]]
    puts [format "fired_v = %.3f" $fired_v]
}
puts [format "edge_us = %.4f" [expr {($first - $t_back) * 1e6}]]
puts "runts = $runts"
puts "early_edges = $early"
puts [format "ready_us = %.4f" [expr {($t_ready - $t_back) * 1e6}]]
puts [format "period_ns = %.3f" [expr {$period * 1e9}]]
