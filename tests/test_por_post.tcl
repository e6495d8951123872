#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root bench por_post.tcl]
set cases [file join $root tests cases]
set passed 0
set failed 0
set unlisted 0

# KNOWN MISSES

set misses [dict create]
set channel [open [file join $root tests misses.txt] r]
foreach line [split [read $channel] \n] {
    if {[regexp {^\s*(\S+)\s*(.*?)\s*$} $line -> name reason]} {
        dict set misses $name $reason
    }
}
close $channel

# HELPERS

proc result {name why} {
    global passed failed unlisted misses
    if {$why eq ""} {
        puts "ok $name"
        incr passed
    } elseif {[dict exists $misses $name]} {
        puts "miss $name (listed): [dict get $misses $name] (seen: $why)"
        incr failed
    } else {
        puts "FAIL $name: $why"
        incr failed
        incr unlisted
    }
}

# The post step reads its file from SIGNOFF_DIR and the nominal supply from SIGNOFF_VDD, as
# signoff sets them.
proc run {file} {
    set ::env(SIGNOFF_DIR) $::cases
    set ::env(SIGNOFF_VDD) 1.8
    set errors [file tempfile error_path]
    set pipe [open |[list [info nameofexecutable] $::script $file 2>@ $errors] r]
    set output [read $pipe]
    set status 0
    if {[catch {close $pipe} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    close $errors
    set channel [open $error_path r]
    set stderr_text [read $channel]
    close $channel
    file delete $error_path
    return [dict create status $status stdout $output stderr $stderr_text]
}

# Figures are printed to four decimals (fired_v to three, period_ns to three), and every case
# puts its crossings exactly, so each figure must agree to 1e-4 of a microsecond or better.
# Counts must agree exactly, and the names must come in the expected order.
proc expect_figures {file expected} {
    set outcome [run $file]
    if {[dict get $outcome status] != 0} {
        return "exit status [dict get $outcome status]: [string trim [dict get $outcome stderr]]"
    }
    if {[dict get $outcome stderr] ne ""} {
        return "wrote to stderr: [string trim [dict get $outcome stderr]]"
    }
    set got {}
    foreach line [split [string trimright [dict get $outcome stdout] \n] \n] {
        if {![regexp {^(\S+) = (\S+)$} $line -> name value] || ![string is double -strict $value]} {
            return "malformed line '$line'"
        }
        dict set got $name $value
    }
    if {[dict keys $got] ne [dict keys $expected]} {
        return "printed '[dict keys $got]', expected '[dict keys $expected]'"
    }
    set problems {}
    dict for {name want} $expected {
        set have [dict get $got $name]
        if {$name in {fired runts early_edges}} {
            if {![string is integer -strict $have] || $have != $want} {
                lappend problems "$name $have, expected $want"
            }
        } elseif {abs($have - $want) > 1e-4 * max(1.0, abs($want))} {
            lappend problems "$name $have, expected $want"
        }
    }
    return [join $problems ", "]
}

# A broken input must end with a non-zero status, print no figure and name its reason.
proc expect_error {file pattern} {
    set outcome [run $file]
    if {[dict get $outcome status] == 0} {
        return "exit status 0, expected a failure"
    }
    if {[regexp -line {^\S+ = } [dict get $outcome stdout]]} {
        return "printed figures: [string trim [dict get $outcome stdout]]"
    }
    if {![regexp -nocase $pattern [dict get $outcome stderr]]} {
        return "message '[lindex [split [dict get $outcome stderr] \n] 0]' does not match '$pattern'"
    }
    return ""
}

proc check {name body} {
    if {[catch {uplevel #0 $body} why] == 1} {
        set why "runner error: $why"
    }
    result $name $why
}

# KNOWN ANSWERS
# VDD is back above 90 % at 4.842 us in every dip case. por_b is asserted at 3.55 us (VDD 1.3 V)
# and released at 5.305 us, READY rises at 7.005 us and CLK at 7.105 us with a 250 ns period.

set known {fired 1 hold_us 0.4630 low_us 1.7550 fired_v 1.300 edge_us 2.2630 runts 0
    early_edges 0 ready_us 2.1630 period_ns 250.000}

check por_known [list expect_figures por_known.txt $known]
check por_runt [list expect_figures por_runt.txt [dict replace $known runts 1]]

# The early pulse at 6.005 us is whole, so it is also the first correct edge.
check por_early [list expect_figures por_early.txt [dict replace $known edge_us 1.1630 early_edges 1]]

# A 1.0 V dip that leaves por_b high, back above 90 % at 4.642 us.
check por_shallow [list expect_figures por_shallow.txt {fired 0 edge_us 2.4630 runts 0
    early_edges 0 ready_us 2.3630 period_ns 250.000}]

# BROKEN RUNS AND FILES

foreach {name pattern} {
    stuck {never released}
    no_return {never falls under and returns}
    ready_low {READY is low}
    garbled {not a number}
    truncated {fields, the header has}
    no_por_column {no column 'xdut.por_b'}
    absent {no such file}
} {
    check por_$name [list expect_error por_$name.txt $pattern]
}

puts "$passed passed, $failed failed"
exit [expr {$unlisted > 0}]
