#!/usr/bin/env tclsh

# Writes the supply-dip cases of tests/test_por_post.tcl into this folder, in the layout of the
# por_dip bench's wrdata file. These files are written here: por_known.txt, por_runt.txt,
# por_early.txt, por_shallow.txt, por_stuck.txt, por_no_return.txt, por_ready_low.txt,
# por_garbled.txt, por_truncated.txt and por_no_por_column.txt. A rerun gives the same bytes.
# Every corner of every ramp is a sample, so each crossing lies on a straight segment and falls
# exactly where the case puts it.

set folder [file dirname [file normalize [info script]]]
set vdd 1.8

# PIECEWISE-LINEAR SIGNALS
# A signal is a list of {ns volts} corners, held flat after the last one.

proc level_at {points ns} {
    lassign [lindex $points 0] before_ns before_v
    if {$ns <= $before_ns} { return $before_v }
    foreach point [lrange $points 1 end] {
        lassign $point at_ns at_v
        if {$ns <= $at_ns} {
            return [expr {$before_v + ($at_v - $before_v) * ($ns - $before_ns) / ($at_ns - $before_ns)}]
        }
        set before_ns $at_ns
        set before_v $at_v
    }
    return $before_v
}

# A logic wave from 0 V with 10 ns edges, given as {rise_ns fall_ns} pairs of edge starts.
proc pulses_pwl {pairs high} {
    set points {{0 0}}
    foreach pair $pairs {
        lassign $pair rise fall
        lappend points [list $rise 0] [list [expr {$rise + 10}] $high]
        lappend points [list $fall $high] [list [expr {$fall + 10}] 0]
    }
    return $points
}

# A running clock: 250 ns period, 125 ns high, the first rise starting at first_ns.
proc clock_pairs {first_ns stop_ns} {
    set pairs {}
    for {set rise $first_ns} {$rise + 135 < $stop_ns} {incr rise 250} {
        lappend pairs [list $rise [expr {$rise + 125}]]
    }
    return $pairs
}

# CASE WRITER

proc write_case {name signals {drop_column ""}} {
    global folder
    set names {v(clk) v(ready) v(vdd) v(xdut.por_b)}
    set grid {}
    for {set ns 0} {$ns <= 10000} {incr ns 50} { lappend grid $ns }
    foreach column $names {
        foreach point [dict get $signals $column] { lappend grid [lindex $point 0] }
    }
    set grid [lsort -integer -unique $grid]
    set header [list time]
    foreach column $names {
        if {$column ne $drop_column} { lappend header $column }
    }
    set lines [list [join [lmap column $header {format %-16s $column}] ""]]
    foreach ns $grid {
        set row [list [format %.8e [expr {$ns * 1e-9}]]]
        foreach column $names {
            if {$column ne $drop_column} {
                lappend row [format %.8e [level_at [dict get $signals $column] $ns]]
            }
        }
        lappend lines " [join $row {  }]"
    }
    set channel [open [file join $folder $name] w]
    fconfigure $channel -translation lf
    puts -nonewline $channel "[join $lines \n]\n"
    close $channel
    return $lines
}

# BASE CASE
# VDD falls at 3.5 us with 0.1 us/V edges, stays at 0 V for 1 us and is back above 90 % at
# 4842 ns. por_b is low from 3550 ns (VDD 1.3 V) and crosses 0.9 V at 5305 ns. READY falls at
# 3.6 us and crosses again at 7005 ns, and the clock restarts with a rise crossing at 7105 ns.

proc base_signals {} {
    global vdd
    dict set signals v(vdd) [list {0 1.8} {3500 1.8} {3680 0} {4680 0} {4860 1.8}]
    dict set signals v(xdut.por_b) [list {0 1.8} {3540 1.8} {3550 0} {5300 0} {5310 1.8}]
    dict set signals v(ready) [list {0 1.8} {3600 1.8} {3610 0} {7000 0} {7010 1.8}]
    dict set signals v(clk) [pulses_pwl [concat [clock_pairs 100 3450] [clock_pairs 7100 10000]] $vdd]
    return $signals
}

set base [base_signals]
write_case por_known.txt $base

# One high pulse after READY is cut to 60 ns, under 40 % of the period.
set signals $base
set pairs [concat [clock_pairs 100 3450] [clock_pairs 7100 10000]]
set index [lsearch -exact $pairs {8100 8225}]
dict set signals v(clk) [pulses_pwl [lreplace $pairs $index $index {8100 8160}] $vdd]
write_case por_runt.txt $signals

# A full CLK pulse at 6000 ns, after VDD is back but before READY.
set signals $base
set pairs [concat [clock_pairs 100 3450] {{6000 6125}} [clock_pairs 7100 10000]]
dict set signals v(clk) [pulses_pwl $pairs $vdd]
write_case por_early.txt $signals

# VDD dips to 1.0 V only and por_b stays high.
set signals $base
dict set signals v(vdd) [list {0 1.8} {3500 1.8} {3580 1.0} {4580 1.0} {4660 1.8}]
dict set signals v(xdut.por_b) [list {0 1.8}]
write_case por_shallow.txt $signals

# por_b falls in the dip and never rises again.
set signals $base
dict set signals v(xdut.por_b) [list {0 1.8} {3540 1.8} {3550 0}]
write_case por_stuck.txt $signals

# VDD falls and never comes back.
set signals $base
dict set signals v(vdd) [list {0 1.8} {3500 1.8} {3680 0}]
write_case por_no_return.txt $signals

# READY is already low when VDD starts to fall.
set signals $base
dict set signals v(ready) [list {0 1.8} {3000 1.8} {3010 0} {7000 0} {7010 1.8}]
write_case por_ready_low.txt $signals

# BROKEN FILES
# A field of a middle row spelled with a letter O, the file cut in its last row, and a file
# without the por_b column.
set lines [write_case por_garbled.txt $base]
set middle [expr {[llength $lines] / 2}]
set row [lindex $lines $middle]
set fields [regexp -all -inline {\S+} $row]
lset fields 3 [string map {0 O} [lindex $fields 3]]
set lines [lreplace $lines $middle $middle " [join $fields {  }]"]
set channel [open [file join $folder por_garbled.txt] w]
fconfigure $channel -translation lf
puts -nonewline $channel "[join $lines \n]\n"
close $channel

set lines [write_case por_truncated.txt $base]
set last [lindex $lines end]
set channel [open [file join $folder por_truncated.txt] w]
fconfigure $channel -translation lf
puts -nonewline $channel "[join [lrange $lines 0 end-1] \n]\n[string range $last 0 30]\n"
close $channel

write_case por_no_por_column.txt $base v(xdut.por_b)
