#!/usr/bin/env tclsh

set here [file dirname [file normalize [info script]]]

# BASE VALUES
# Both sides alike, vh rising 5 mV a code to 0.5 V at code 32, no delays and no offsets.
set base {
    c1 3e-12 c2 3e-12 ic1 10e-6 ic2 10e-6 m1 2 m2 2 vl 0.15 vosl1 0 vosl2 0
    vstart1 0 vstart2 0 td1_1 0 td1_2 0 tlog1_1 0 tlog1_2 0 tlog2_1 0 tlog2_2 0 t_bias 1e-6
}
set tables {vh dvh dvl vosh1 vosh2 td2_1 td2_2}

proc table_value {values key code} {
    if {$key eq "vh"} {
        return [format %.3f [expr {0.5 + 0.005 * ($code - 32)}]]
    }
    return [dict get $values $key]
}

# Every scalar, then each table code by code, as the trim bench will write them.
proc lines {values} {
    set out {}
    foreach key [dict keys $::base] {
        lappend out "$key [dict get $values $key]"
    }
    foreach key $::tables {
        for {set code 0} {$code < 64} {incr code} {
            lappend out "$key $code [table_value $values $key $code]"
        }
    }
    return $out
}

proc write {name header body} {
    set channel [open [file join $::here $name] w]
    foreach line $header {
        puts $channel "# $line"
    }
    foreach line $body {
        puts $channel $line
    }
    close $channel
}

set plain [dict merge $base {dvh 0 dvl 0 vosh1 0 vosh2 0 td2_1 0 td2_2 0}]

# KNOWN ANSWERS
write model_plain.txt {"Equal sides, no delays and no offsets."} [lines $plain]

set terms {m1 3 m2 3 vosl1 0.01 vosl2 0.01 vstart1 0.03 vstart2 0.03 td1_1 4e-9 td1_2 4e-9
    tlog1_1 1e-9 tlog1_2 1e-9 tlog2_1 2e-9 tlog2_2 2e-9 dvh 0.004 dvl 0.002 vosh1 0.006 vosh2 0.006
    td2_1 6e-9 td2_2 6e-9}
write model_terms.txt {"Equal sides with every term of the half-period equation set."} \
    [lines [dict merge $plain $terms]]

# UNEQUAL SIDES
# Side B differs in every per-side term. The second file swaps the sides.
set side_b {c 2e-12 ic 8e-6 m 4 vosl 0.01 vstart 0.02 td1_ 2e-9 tlog1_ 1e-9 tlog2_ 3e-9
    vosh 0.005 td2_ 4e-9}
set one_two $plain
set two_one $plain
dict for {stem value} $side_b {
    dict set one_two ${stem}2 $value
    dict set two_one ${stem}1 $value
}
write model_sides_ab.txt {"Side 1 plain, side 2 with other values in every term."} [lines $one_two]
write model_sides_ba.txt {"The sides of model_sides_ab.txt swapped."} [lines $two_one]

# BROKEN FILES
set good [lines $plain]

proc without {body pattern} {
    return [lsearch -all -inline -not -regexp $body $pattern]
}

proc replaced {body pattern line} {
    return [lreplace $body [lsearch -regexp $body $pattern] [lsearch -regexp $body $pattern] $line]
}

write model_missing_key.txt {"No tlog2_2."} [without $good {^tlog2_2 }]
write model_missing_code.txt {"No vosh2 at code 40."} [without $good {^vosh2 40 }]
write model_duplicate.txt {"vl given twice."} [concat $good {"vl 0.16"}]
write model_unknown_key.txt {"A key that the model does not know."} [concat $good {"vlow 0.15"}]
write model_garbled_number.txt {"ic1 spelled with the letter O."} [replaced $good {^ic1 } "ic1 1Oe-6"]
write model_garbled_nan.txt {"vh at code 32 is nan."} [replaced $good {^vh 32 } "vh 32 nan"]
write model_bad_code.txt {"A table code beyond 63."} [concat $good {"td2_1 64 0"}]
write model_extra_field.txt {"A scalar with a second value."} [replaced $good {^m2 } "m2 2 2"]
write model_truncated.txt {"A table line cut after its code."} [replaced $good {^dvh 7 } "dvh 7"]
