#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
set tool [file join $root meas clock.tcl]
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

# Runs a check body that returns an empty string when it passes, else the reason.
proc check {name body} {
    if {[catch {uplevel #0 $body} why] == 1} {
        set why "runner error: $why"
    }
    result $name $why
}

proc run {args} {
    set errors [file tempfile error_path]
    set pipe [open |[list [info nameofexecutable] $::tool {*}$args 2>@ $errors] r]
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

# Parses "name = number" lines strictly. Returns {ok FIGURES} or {bad REASON}.
proc figures {text} {
    set result {}
    foreach line [split [string trimright $text \n] \n] {
        if {![regexp {^(\S+) = (\S+)$} $line -> name value] || ![string is double -strict $value]} {
            return [list bad "malformed line '$line'"]
        }
        if {[dict exists $result $name]} {
            return [list bad "$name printed twice"]
        }
        dict set result $name $value
    }
    return [list ok $result]
}

# The cases place every crossing exactly, on a straight segment between two samples, so the
# only error left is the printing to seven digits (5e-7 of the value). Real figures must
# agree to 1e-4 of the expected value, which still sees a swapped edge or a doubled period.
# Counts must agree exactly.
set counts {cycles runts good_halves bad_halves}

proc compare {got expected} {
    global counts
    set problems {}
    set names [dict keys $expected]
    if {[dict keys $got] ne $names} {
        return "printed names '[dict keys $got]', expected '$names'"
    }
    foreach name $names {
        set want [dict get $expected $name]
        set have [dict get $got $name]
        set base [regsub {^.*?(cycles|runts|good_halves|bad_halves)$} $name {\1}]
        if {$base in $counts} {
            if {![string is integer -strict $have] || $have != $want} {
                lappend problems "$name $have, expected $want"
            }
        } elseif {abs($have - $want) > 1e-4 * abs($want)} {
            lappend problems "$name $have, expected $want"
        }
    }
    return [join $problems ", "]
}

proc expect_figures {expected args} {
    set outcome [run {*}$args]
    if {[dict get $outcome status] != 0} {
        return "exit status [dict get $outcome status]: [string trim [dict get $outcome stderr]]"
    }
    if {[dict get $outcome stderr] ne ""} {
        return "wrote to stderr: [string trim [dict get $outcome stderr]]"
    }
    lassign [figures [dict get $outcome stdout]] state got
    if {$state ne "ok"} {
        return $got
    }
    return [compare $got $expected]
}

# A failure must give status 1, nothing on stdout and one line on stderr that begins with
# "error:" and matches the pattern given (to be sure it failed for the right reason).
proc expect_error {pattern args} {
    set outcome [run {*}$args]
    set message [dict get $outcome stderr]
    if {[dict get $outcome status] != 1} {
        return "exit status [dict get $outcome status], expected 1"
    }
    if {[dict get $outcome stdout] ne ""} {
        return "printed '[string range [dict get $outcome stdout] 0 60]' on stdout"
    }
    if {![regexp {^error: [^\n]+\n?$} $message]} {
        return "stderr is not one 'error:' line: '[string trim $message]'"
    }
    if {![regexp -nocase $pattern $message]} {
        return "message '[string trim $message]' does not match '$pattern'"
    }
    return ""
}

proc case {name} {
    return [file join $::cases $name]
}

proc clock_figures {cycles period duty high low runts args} {
    return [dict create cycles $cycles period_ns $period freq_mhz [expr {1e3 / $period}] \
        duty_pct $duty high_min_ns $high low_min_ns $low runts $runts {*}$args]
}

set clk v(xdut.clk)
set halves [list --signal $clk --cmp1 v(xdut.cmp1) --cmp2 v(xdut.cmp2)]

# SQUARE WAVE

# 31 rises 250 ns apart, 105 ns high, starting and ending in partial pulses shorter than
# any whole pulse.
set square [clock_figures 30 250.0 42.0 105.0 145.0 0]
check square {
    expect_figures $square [case square.txt] --signal $clk
}

# Inverted, so 32 rises and the duty is 100 minus 42.
check square_inverted {
    expect_figures [clock_figures 31 250.0 58.0 145.0 105.0 0] \
        [case square_inverted.txt] --signal $clk
}

check square_duty_sum {
    set sum 0.0
    foreach name {square.txt square_inverted.txt} {
        lassign [figures [dict get [run [case $name] --signal $clk] stdout]] state got
        set sum [expr {$sum + [dict get $got duty_pct]}]
    }
    expr {abs($sum - 100.0) < 0.01 ? "" : "duties add up to $sum %"}
}

check square_prefix {
    set expected {}
    dict for {name value} $square {
        dict set expected mon_$name $value
    }
    expect_figures $expected [case square.txt] --signal $clk --prefix mon_
}

# Column names are matched with or without v() and regardless of case.
check column_spelling {
    expect_figures $square [case square.txt] --signal XDUT.CLK
}

# Rises at 1187.3 .. 4937.3 ns lie inside 1 .. 5 us. The window opens inside a high pulse.
set window [clock_figures 15 250.0 42.0 105.0 145.0 0]
check window {
    expect_figures $window [case square.txt] --signal $clk --from 1e-6 --to 5e-6 --min-cycles 15
}

check window_suffix {
    expect_figures $window [case square.txt] --signal $clk --from 1us --to 5u --min-cycles 15
}

check window_too_few {
    expect_error {15 whole periods} [case square.txt] --signal $clk --from 1e-6 --to 5e-6
}

check window_one_rise {
    expect_error {0 whole periods} [case square.txt] --signal $clk --from 1e-6 --to 1.2e-6 \
        --min-cycles 1
}

# HALF PERIODS

# 22 periods at 50 %, so 45 whole halves.
check halves_clean {
    expect_figures [clock_figures 22 250.0 50.0 125.0 125.0 0 good_halves 45 bad_halves 0] \
        [case halves_clean.txt] {*}$halves
}

check halves_missing {
    expect_figures [clock_figures 22 250.0 50.0 125.0 125.0 0 good_halves 44 bad_halves 1] \
        [case halves_missing.txt] {*}$halves
}

# cmp1 in a high half, cmp2 in a low half and a third cmp1 pulse in a low half.
check halves_extra {
    expect_figures [clock_figures 22 250.0 50.0 125.0 125.0 0 good_halves 42 bad_halves 3] \
        [case halves_extra.txt] {*}$halves
}

# One high half of full width peaks at 1.35 V, below 90 % of 1.8 V.
check halves_runt_swing {
    expect_figures [clock_figures 22 250.0 50.0 125.0 125.0 1 good_halves 44 bad_halves 1] \
        [case halves_runt_swing.txt] {*}$halves
}

# A 10 ns high glitch splits a low half into 70, 10 and 45 ns, all below 40 % of the mean
# period. The extra rise gives 23 periods over 5500 ns and 2760 ns of high time.
check halves_runt_short {
    expect_figures [clock_figures 23 [expr {5500.0 / 23}] [expr {100 * 2760.0 / 5500}] \
        10.0 45.0 3 good_halves 44 bad_halves 3] [case halves_runt_short.txt] {*}$halves
}

# SHORTEST PULSES

# 25 periods with 2753 ns of high time. The shortest high is 101.5 ns and the shortest low
# 128.5 ns, near the start of one file and near the end of the other, and each file holds one
# high pulse that stops at 1.35 V and one low pulse that stops at 0.45 V.
set worst [clock_figures 25 250.0 [expr {100 * 2753.0 / 6250}] 101.5 128.5 2]
check worst_early {
    expect_figures $worst [case worst_early.txt] --signal $clk
}

check worst_late {
    expect_figures $worst [case worst_late.txt] --signal $clk
}

# SUPPLY COLUMN

# VDD steps between 1.8, 1.5, 2.0 and 1.7 V, 40 ns rise and 10 ns fall. Only a threshold that
# follows VDD sees 110 ns high pulses and no runts.
check vdd_column {
    expect_figures [clock_figures 24 250.0 44.0 110.0 140.0 0] [case vdd_steps.txt] \
        --signal $clk --vdd v(vdd)
}

# Control: against a fixed 0.9 V the 1.5 V pulses lose 4 ns on the rise and 1 ns on the
# fall, the 2.0 V pulses gain 2.5 ns, and the eight 1.5 V pulses miss 90 % of 1.8 V.
check vdd_fixed_threshold {
    set outcome [run [case vdd_steps.txt] --signal $clk --vdd 1.8]
    lassign [figures [dict get $outcome stdout]] state got
    set expected {high_min_ns 105.0 low_min_ns 137.5 runts 8}
    compare [dict filter $got key {*}[dict keys $expected]] $expected
}

# BROKEN INPUT

check garble_base {
    expect_figures [clock_figures 22 250.0 50.0 125.0 125.0 0] [case garble_base.txt] \
        --signal $clk
}

foreach {name pattern} {
    garbled_text {not a number}
    garbled_nan {not a number}
    garbled_inf {not a number}
    garbled_extra_field {3 fields}
    garbled_truncated {1 fields}
    no_header {header}
    one_row {rows}
    empty {empty}
} {
    check $name [list expect_error $pattern [case $name.txt] --signal $clk]
}

check missing_file {
    if {[file exists [case absent.txt]]} {
        return "tests/cases/absent.txt exists"
    }
    expect_error {no such file} [case absent.txt] --signal $clk
}

check directory {
    expect_error {directory} $cases --signal $clk
}

check unknown_column {
    expect_error {no column} [case square.txt] --signal v(xdut.nothing)
}

check unknown_vdd_column {
    expect_error {no column} [case square.txt] --signal $clk --vdd v(vddx)
}

# OPTIONS

foreach {name pattern arguments} {
    no_signal {--signal} {}
    lone_cmp1 {--cmp1 and --cmp2} {--signal v(xdut.clk) --cmp1 v(xdut.cmp1)}
    unknown_option {unknown option} {--signal v(xdut.clk) --period 4}
    missing_value {needs a value} {--signal}
    bad_from {--from} {--signal v(xdut.clk) --from soon}
    from_after_to {before --to} {--signal v(xdut.clk) --from 5u --to 1u}
    bad_min_cycles {--min-cycles} {--signal v(xdut.clk) --min-cycles 2.5}
    bad_runt_fraction {--runt-fraction} {--signal v(xdut.clk) --runt-fraction 1.5}
    negative_vdd {--vdd} {--signal v(xdut.clk) --vdd -1.8}
    two_files {one waveform file} {extra.txt --signal v(xdut.clk)}
} {
    check option_$name [list expect_error $pattern [case square.txt] {*}$arguments]
}

# SOURCED

# Sourced into another interpreter, the script defines its procedures and runs nothing.
check sourced {
    set child [interp create]
    $child eval [list source $tool]
    set got [$child eval [list clockmeas::measure [case square.txt] --signal $clk]]
    set why [compare $got $square]
    if {$why eq "" && ![catch {$child eval [list clockmeas::measure [case absent.txt] \
            --signal $clk]}]} {
        set why "no error for a missing file"
    }
    interp delete $child
    set why
}

puts "$passed passed, $failed failed"
exit [expr {$unlisted > 0}]
