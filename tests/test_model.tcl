#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
set sweep [file join $root build model mr_osc_sweep.vvp]
set cases [file join $root tests cases]
set passed 0
set failed 0

# HELPERS

proc result {name why} {
    global passed failed
    if {$why eq ""} {
        puts "ok $name"
        incr passed
    } else {
        puts "FAIL $name: $why"
        incr failed
    }
}

# Runs a check body that returns an empty string when it passes, else the reason.
proc check {name body} {
    if {[catch {uplevel #0 $body} why] == 1} {
        set why "runner error: $why"
    }
    result $name $why
}

# vvp prints $fatal messages on stdout, so both streams are kept together.
proc run {args} {
    if {![file exists $::sweep]} {
        error "no $::sweep, run make model first"
    }
    set pipe [open |[list vvp -n $::sweep {*}$args 2>@1] r]
    set output [read $pipe]
    set status 0
    if {[catch {close $pipe} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    return [dict create status $status output $output]
}

# A good run prints f_mhz for codes 0 to 63 in order and then the code count, and nothing else.
proc sweep {file args} {
    set outcome [run +params=[file join $::cases $file] {*}$args]
    if {[dict get $outcome status] != 0} {
        error "exit status [dict get $outcome status]: [string trim [dict get $outcome output]]"
    }
    set lines [split [string trimright [dict get $outcome output] \n] \n]
    if {[lindex $lines end] ne "codes = 64"} {
        error "last line '[lindex $lines end]', expected 'codes = 64'"
    }
    set frequency {}
    foreach line [lrange $lines 0 end-1] {
        if {![regexp {^f_mhz (\d+) (\S+)$} $line -> code value] || ![string is double -strict $value]} {
            error "malformed line '$line'"
        }
        if {$code != [llength $frequency]} {
            error "code $code out of order"
        }
        lappend frequency $value
    }
    if {[llength $frequency] != 64} {
        error "[llength $frequency] codes, expected 64"
    }
    return $frequency
}

# Hand-computed periods are given in seconds. Printed figures carry ten digits, and the model
# checks its own timing to 1e-6, so 1e-6 relative is used here too.
proc expect_periods {file expected args} {
    set frequency [sweep $file {*}$args]
    set problems {}
    dict for {code period} $expected {
        set want [expr {1e-6 / $period}]
        set have [lindex $frequency $code]
        if {abs($have - $want) > 1e-6 * $want} {
            lappend problems [format "code %d: %s MHz, expected %.7f" $code $have $want]
        }
    }
    return [join $problems ", "]
}

proc expect_error {file pattern} {
    set outcome [run +params=[file join $::cases $file]]
    if {[dict get $outcome status] == 0} {
        return "exit status 0, expected a failure"
    }
    if {[regexp -line {^f_mhz } [dict get $outcome output]]} {
        return "printed a frequency"
    }
    if {![regexp -nocase -line $pattern [dict get $outcome output]]} {
        return "message '[string trim [dict get $outcome output]]' does not match '$pattern'"
    }
    return ""
}

# KNOWN ANSWERS
# With no delays and no offsets each half is C (VH - VL/2) / Ic, with VL 0.15 V, C 3 pF,
# Ic 10 uA and VH 0.34, 0.5 and 0.655 V at codes 0, 32 and 63.

check model_plain [list expect_periods model_plain.txt [dict create \
    0  [expr {2 * 3e-12 * (0.34 - 0.075) / 10e-6}] \
    32 [expr {2 * 3e-12 * (0.5 - 0.075) / 10e-6}] \
    63 [expr {2 * 3e-12 * (0.655 - 0.075) / 10e-6}]]]

# m 3, VosL 10 mV, Vstart 30 mV, VH 0.5 V, dVH 4 mV, dVL 2 mV, VosH 6 mV, td1 4 ns, tlog1 1 ns,
# td2 6 ns and tlog2 2 ns give 104.4 + 13.2 + 8 - 10 = 115.6 ns a half.
check model_terms [list expect_periods model_terms.txt [dict create \
    32 [expr {2 * (3e-12 * (0.51 - 0.162) / 10e-6 + 3e-12 * (0.162 - 0.03) / (3 * 10e-6) \
                   + 8e-9 - 2 * 5e-9)}]]]

check model_periods_option [list expect_periods model_plain.txt [dict create \
    32 [expr {2 * 3e-12 * (0.5 - 0.075) / 10e-6}]] +periods=9]

# UNEQUAL SIDES
# The plain side takes 127.5 ns at code 32. The other has C 2 pF, Ic 8 uA, m 4, VosL 10 mV,
# Vstart 20 mV, VosH 5 mV, td1 2 ns, tlog1 1 ns, td2 4 ns and tlog2 3 ns, so
# 86.25 + 8.75 + 7 - 9 = 93 ns.

set sides [dict create 32 [expr {3e-12 * (0.5 - 0.075) / 10e-6 \
    + 2e-12 * (0.505 - 0.16) / 8e-6 + 2e-12 * (0.16 - 0.02) / (4 * 8e-6) + 7e-9 - 3 * 3e-9}]]
check model_sides_ab [list expect_periods model_sides_ab.txt $sides]
check model_sides_ba [list expect_periods model_sides_ba.txt $sides]

# BROKEN FILES

foreach {name pattern} {
    missing_key {lacks tlog2_2$}
    missing_code {lacks vosh2 at code 40}
    duplicate {'vl' is given twice}
    unknown_key {unknown key 'vlow'}
    garbled_number {'1Oe-6' is not a number}
    garbled_nan {'nan' is not a number}
    bad_code {'64' is not a code}
    extra_field {'m2' takes one value}
    truncated {'dvh' takes a code and a value}
    absent {cannot open parameter file}
} {
    check model_$name [list expect_error model_$name.txt $pattern]
}

check model_no_params {
    set outcome [run]
    expr {[dict get $outcome status] != 0
        && [regexp {no parameter file} [dict get $outcome output]] ? "" : "ran without +params"}
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
