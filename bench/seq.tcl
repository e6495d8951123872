#!/usr/bin/env tclsh
set root [file normalize [file join [file dirname [info script]] ..]]

proc fail {message} {
    puts stderr "error: $message"
    exit 1
}

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc spit {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

if {![info exists ::env(SIGNOFF_DIR)]} {
    fail "SIGNOFF_DIR is not set"
}
set dir $::env(SIGNOFF_DIR)
file mkdir $dir

# NOMINAL MODEL
# Rounded from the model bench at tt, with one linear VH ladder and no code-dependent delays.
set scalars {
    c1 3.0e-12  c2 3.0e-12  ic1 10.0e-6  ic2 10.0e-6  m1 2.0  m2 2.0  vl 0.147
    vosl1 1.8e-3  vosl2 1.8e-3  vstart1 3.2e-3  vstart2 3.4e-3  td1_1 7.0e-9  td1_2 7.0e-9
    tlog1_1 1.3e-9  tlog1_2 1.2e-9  tlog2_1 0.9e-9  tlog2_2 0.9e-9  t_bias 0.1e-6
}
set text ""
foreach {key value} $scalars {
    append text "$key $value\n"
}
for {set code 0} {$code < 64} {incr code} {
    append text [format "vh %d %.6f\n" $code [expr {0.395 + 0.255 * $code / 63.0}]]
    append text "dvh $code -4.0e-3\ndvl $code 2.6e-3\nvosh1 $code 1.4e-3\nvosh2 $code 1.4e-3\n"
    append text "td2_1 $code 8.8e-9\ntd2_2 $code 8.8e-9\n"
}
set params [file join $dir seq_params.txt]
spit $params $text

# COMPILE
# A warning fails the bench, except Icarus's note that an always_comb reading part of a
# vector wakes on every bit of it, which only adds evaluations. The RTL has no delays and no
# timescale of its own, so it takes the model's without a warning.
set rtl [file join $root rtl mr_seq.sv]
set benign [string cat {^} [string map {. \\.} $rtl] \
    {:\d+: sorry: constant selects in always_\* processes are not fully supported \(the process will be sensitive to all bits in '[^']+'\)\.$}]
foreach top {seq_tb seq_reset_tb} {
    set log [file join $dir $top.iverilog.log]
    set status [catch {exec iverilog -g2012 -Wall -Wno-timescale -s $top -o [file join $dir $top.vvp] \
        [file join $root bench $top.sv] [file join $root model mr_osc.sv] $rtl >& $log}]
    set text [string trim [slurp $log]]
    foreach line [split $text \n] {
        if {$line ne "" && ![regexp $benign $line]} {
            puts $text
            fail "iverilog on $top: $line"
        }
    }
    if {$status} {
        puts $text
        fail "iverilog on $top failed"
    }
}

# RUN
# vvp prints $fatal on stdout, so both streams are read together; each top ends with its
# results, and a run that stops before them fails.
set totals [dict create checks 0 failures 0 unknown_outputs 0]
foreach {top wanted} {seq_tb {checks failures} seq_reset_tb {checks failures unknown_outputs}} {
    set started [clock milliseconds]
    set status [catch {exec vvp -n [file join $dir $top.vvp] +params=$params 2>@1} output]
    spit [file join $dir $top.log] $output
    puts $output
    if {$status} {
        fail "vvp $top did not finish: [lindex [split $output \n] end]"
    }
    foreach name $wanted {
        if {![regexp -line "^result $name (\\d+)\$" $output -> value]} {
            fail "vvp $top printed no result for $name"
        }
        dict incr totals $name $value
    }
    puts "note: $top ran for [expr {([clock milliseconds] - $started) / 1000.0}] s"
}

dict for {name value} $totals {
    puts "$name = $value"
}
