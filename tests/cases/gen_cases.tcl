#!/usr/bin/env tclsh

# Writes the waveform cases of tests/test_meas.tcl into this folder, in the text format of
# ngspice wrdata (header line, then one row a time point, no comments). These files are
# written here: square.txt, square_inverted.txt, halves_clean.txt, halves_missing.txt,
# halves_extra.txt, halves_runt_swing.txt, halves_runt_short.txt, worst_early.txt,
# worst_late.txt, vdd_steps.txt, garble_base.txt, garbled_text.txt, garbled_nan.txt,
# garbled_inf.txt, garbled_extra_field.txt, garbled_truncated.txt, no_header.txt, one_row.txt
# and empty.txt. A rerun gives the same bytes.
# Times are kept in whole ticks of 10 ps so that every corner of every ramp is a sample and
# each crossing of half the supply falls exactly where the case puts it.

set folder [file dirname [file normalize [info script]]]
set tick_ns 0.01

# TIME GRID

proc ticks {ns} {
    set count [expr {round($ns / $::tick_ns)}]
    if {abs($count * $::tick_ns - $ns) > 1e-6} {
        error "$ns ns is off the 10 ps grid"
    }
    return $count
}

# Uneven steps from a fixed linear congruential sequence, between shortest and longest (ns).
proc fill_grid {stop seed shortest longest} {
    set low [ticks $shortest]
    set span [expr {[ticks $longest] - $low + 1}]
    set state $seed
    set grid {}
    for {set now 0} {$now < $stop} {incr now [expr {$low + ($state >> 16) % $span}]} {
        lappend grid $now
        set state [expr {($state * 1103515245 + 12345) % 2147483648}]
    }
    return $grid
}

# PIECEWISE-LINEAR LEVELS

# A level runs from 0 to 1 of the supply. Each edge is {crossing_ns target}: the ramp passes
# level 0.5 at the crossing with the slope of a full swing in rise_ns (or fall_ns), so a partial
# swing keeps its crossing time.
proc edges_pwl {stop start edges rise_ns fall_ns} {
    set points [list [list 0 $start]]
    set level $start
    foreach edge $edges {
        lassign $edge crossing target
        if {$target > $level} {
            if {!($level < 0.5 && $target > 0.5)} {
                error "rising edge at $crossing ns does not cross 0.5"
            }
            set begin [expr {$crossing - (0.5 - $level) * $rise_ns}]
            set end [expr {$crossing + ($target - 0.5) * $rise_ns}]
        } else {
            if {!($level > 0.5 && $target < 0.5)} {
                error "falling edge at $crossing ns does not cross 0.5"
            }
            set begin [expr {$crossing - ($level - 0.5) * $fall_ns}]
            set end [expr {$crossing + (0.5 - $target) * $fall_ns}]
        }
        if {[ticks $begin] <= [lindex $points end 0]} {
            error "edge at $crossing ns overlaps the one before"
        }
        lappend points [list [ticks $begin] $level] [list [ticks $end] $target]
        set level $target
    }
    if {[lindex $points end 0] >= $stop} {
        error "last edge runs past the end"
    }
    lappend points [list $stop $level]
    return $points
}

# Breakpoints given as {ns value} pairs, held flat to the end.
proc plain_pwl {stop pairs} {
    set points {}
    foreach {ns value} $pairs {
        lappend points [list [ticks $ns] $value]
    }
    lappend points [list $stop [lindex $points end 1]]
    return $points
}

proc sample {points grid} {
    set values {}
    set k 0
    foreach now $grid {
        while {[lindex $points $k+1 0] < $now} {
            incr k
        }
        lassign [lindex $points $k] t0 v0
        lassign [lindex $points $k+1] t1 v1
        if {$t1 == $t0} {
            lappend values $v1
        } else {
            lappend values [expr {$v0 + ($v1 - $v0) * double($now - $t0) / ($t1 - $t0)}]
        }
    }
    return $values
}

# FILE WRITER

# columns: name, then either {level POINTS} (scaled by the supply) or {volts POINTS}.
# style ngspice copies the %.8e layout of wrdata, style compact keeps the files small.
proc write_case {name stop_ns seed step_range supply columns {style compact}} {
    set stop [ticks $stop_ns]
    set grid [fill_grid $stop $seed {*}$step_range]
    lappend grid $stop
    foreach points [concat [list $supply] [lmap {label column} $columns {lindex $column 1}]] {
        foreach point $points {
            lappend grid [lindex $point 0]
        }
    }
    set grid [lsort -integer -unique $grid]

    set vdd [sample $supply $grid]
    set header [list time]
    set data [list [lmap now $grid {expr {$now * 1e-11}}]]
    foreach {label column} $columns {
        lassign $column kind points
        lappend header $label
        set values [sample $points $grid]
        if {$kind eq "level"} {
            set values [lmap value $values volts $vdd {expr {$value * $volts}}]
        }
        lappend data $values
    }

    set form [expr {$style eq "ngspice" ? " %.8e " : "%.10g"}]
    if {$style eq "ngspice"} {
        set lines [list " [join [lmap label $header {format %-15s $label}] { }]"]
    } else {
        set lines [list [join $header]]
    }
    for {set row 0} {$row < [llength $grid]} {incr row} {
        set fields [lmap values $data {format $form [lindex $values $row]}]
        lappend lines [join $fields [expr {$style eq "ngspice" ? "" : " "}]]
    }
    write_text $name [join $lines \n]\n
    return $lines
}

proc write_text {name text} {
    set channel [open [file join $::folder $name] w]
    fconfigure $channel -translation lf
    puts -nonewline $channel $text
    close $channel
}

proc flat_supply {stop_ns volts} {
    return [plain_pwl [ticks $stop_ns] [list 0 $volts]]
}

# SQUARE WAVE

# 250 ns period, 105 ns high (42 %), first whole rise at 187.3 ns, 31 rises. The file opens
# 42.3 ns into a high pulse and closes 40 ns into a low one, both shorter than any whole pulse.
set period 250.0
set high 105.0
set edges [list {42.3 0}]
for {set k 0} {$k <= 30} {incr k} {
    set rise [expr {187.3 + $k * $period}]
    lappend edges [list $rise 1] [list [expr {$rise + $high}] 0]
}
set stop [expr {187.3 + 30 * $period + $high + 40.0}]
set inverted [lmap edge $edges {list [lindex $edge 0] [expr {1 - [lindex $edge 1]}]}]

write_case square.txt $stop 11 {3 17} [flat_supply $stop 1.8] [list \
    v(xdut.clk) [list level [edges_pwl [ticks $stop] 1 $edges 6 4]]] ngspice
write_case square_inverted.txt $stop 11 {3 17} [flat_supply $stop 1.8] [list \
    v(xdut.clk) [list level [edges_pwl [ticks $stop] 0 $inverted 6 4]]] ngspice

# HALF PERIODS

# CLK at 250 ns and 50 %, rises at 100 + 250 k ns for k = 0 .. 22, so the file holds 45 whole
# halves. A low half carries cmp1 pulses rising 50 ns after its start and 5 ns before its end
# (8 ns wide, so the second one outlasts the CLK edge), and a high half the same on cmp2.
# Each change is {half kind ...}, half counting whole halves from 0 (even ones are high).
proc halves_case {name seed changes} {
    set stop 5800.0
    set clock_edges {}
    set pulses {cmp1 {} cmp2 {}}
    set glitch {}
    set swing {}
    foreach change $changes {
        lassign $change half kind value
        switch $kind {
            glitch {set glitch [list $half {*}$value]}
            swing {dict set swing $half $value}
        }
    }

    dict lappend pulses cmp1 95.0
    for {set half 0} {$half < 46} {incr half} {
        set begin [expr {100.0 + $half * 125.0}]
        set end [expr {$begin + 125.0}]
        set active [expr {$half % 2 ? "cmp1" : "cmp2"}]
        set level [expr {$half % 2 ? 0.0 : 1.0}]
        if {[dict exists $swing $half]} {
            set level [dict get $swing $half]
        }
        lappend clock_edges [list $begin $level]
        if {[lindex $glitch 0] == $half} {
            lassign $glitch - from to
            lappend clock_edges [list [expr {$begin + $from}] [expr {1.0 - $level}]] \
                [list [expr {$begin + $to}] $level]
        }
        if {$half == 45} {
            dict lappend pulses cmp1 [expr {$begin + 50.0}]
            break
        }
        set firsts [list [expr {$begin + 50.0}] [expr {$end - 5.0}]]
        foreach change $changes {
            lassign $change where kind value
            if {$where != $half} {
                continue
            }
            switch $kind {
                drop {set firsts [lreplace $firsts $value $value]}
                extra {dict lappend pulses [lindex $value 0] [expr {$begin + [lindex $value 1]}]}
            }
        }
        dict lappend pulses $active {*}$firsts
    }

    set columns [list v(xdut.clk) [list level [edges_pwl [ticks $stop] 0.0 $clock_edges 6 4]]]
    foreach side {cmp1 cmp2} {
        set edges {}
        foreach start [lsort -real [dict get $pulses $side]] {
            lappend edges [list $start 1.0] [list [expr {$start + 8.0}] 0.0]
        }
        lappend columns v(xdut.$side) [list level [edges_pwl [ticks $stop] 0.0 $edges 1 1]]
    }
    write_case $name $stop $seed {5 25} [flat_supply $stop 1.8] $columns
}

halves_case halves_clean.txt 21 {}
# second cmp1 pulse of low half 19 missing
halves_case halves_missing.txt 22 {{19 drop 1}}
# cmp1 in high half 8, cmp2 in low half 31, a third cmp1 pulse in low half 41
halves_case halves_extra.txt 23 {{8 extra {cmp1 80.0}} {31 extra {cmp2 80.0}} {41 extra {cmp1 90.0}}}
# high half 16 stops at 1.35 V
halves_case halves_runt_swing.txt 24 {{16 swing 0.75}}
# low half 33 jumps high from 70 to 80 ns into it
halves_case halves_runt_short.txt 25 {{33 glitch {70.0 80.0}}}

# SHORTEST PULSES, EARLY AND LATE

# Rises at 60 + 250 k ns for k = 0 .. 25. High widths are 110 ns plus 0.1 j ns for
# j = -11 .. 11, except one 101.5 ns pulse (the shortest high) and one 121.5 ns pulse, whose
# following low of 128.5 ns is the shortest low. One high pulse peaks at 1.35 V and one low
# pulse bottoms at 0.45 V. slots holds the pulse numbers of the short, the long, the weak
# high and the weak low pulse.
proc worst_case {name seed slots} {
    lassign $slots short long weak_high weak_low
    set others {}
    for {set i 0} {$i < 23} {incr i} {
        lappend others [expr {110.0 + 0.1 * ((7 * $i) % 23 - 11)}]
    }
    set widths {}
    for {set k 0} {$k < 25} {incr k} {
        if {$k == $short} {
            lappend widths 101.5
        } elseif {$k == $long} {
            lappend widths 121.5
        } else {
            set others [lassign $others width]
            lappend widths $width
        }
    }
    lappend widths 115.0

    set edges {}
    for {set k 0} {$k <= 25} {incr k} {
        set rise [expr {60.0 + $k * 250.0}]
        set top [expr {$k == $weak_high ? 0.75 : 1.0}]
        set bottom [expr {$k == $weak_low ? 0.25 : 0.0}]
        lappend edges [list $rise $top] [list [expr {$rise + [lindex $widths $k]}] $bottom]
    }
    set stop [expr {60.0 + 25 * 250.0 + 115.0 + 30.0}]
    write_case $name $stop $seed {4 20} [flat_supply $stop 1.8] [list \
        v(xdut.clk) [list level [edges_pwl [ticks $stop] 0.0 $edges 6 4]]]
}

worst_case worst_early.txt 31 {0 2 1 3}
worst_case worst_late.txt 32 {24 22 23 20}

# SUPPLY STEPS

# Rises at 90 + 250 k ns for k = 0 .. 24, 110 ns high, 40 ns rise and 10 ns fall. VDD steps
# from 1.8 V to 1.5 V at 2000 ns and to 2.0 V at 4000 ns while CLK is low, and to 1.7 V at
# 4900 ns while it is high. CLK swings rail to rail on the supply of the moment.
set stop 6240.0
set edges {}
for {set k 0} {$k <= 24} {incr k} {
    set rise [expr {90.0 + $k * 250.0}]
    lappend edges [list $rise 1.0] [list [expr {$rise + 110.0}] 0.0]
}
set supply [plain_pwl [ticks $stop] {0 1.8 2000 1.8 2004 1.5 4000 1.5 4004 2.0 4900 2.0 4902 1.7}]
write_case vdd_steps.txt $stop 41 {4 20} $supply [list \
    v(xdut.clk) [list level [edges_pwl [ticks $stop] 0.0 $edges 40 10]] \
    v(vdd) [list volts $supply]]

# BROKEN FILES

# A clean base of 22 periods, then copies with one fault each.
set stop 5700.0
set edges {}
for {set k 0} {$k <= 22} {incr k} {
    set rise [expr {30.0 + $k * 250.0}]
    lappend edges [list $rise 1.0] [list [expr {$rise + 125.0}] 0.0]
}
set lines [write_case garble_base.txt $stop 51 {20 40} [flat_supply $stop 1.8] [list \
    v(xdut.clk) [list level [edges_pwl [ticks $stop] 0.0 $edges 6 4]]]]
set middle [expr {[llength $lines] / 2}]

proc replace_field {line index text} {
    return [join [lreplace $line $index $index $text]]
}

write_text garbled_text.txt [join [lreplace $lines $middle $middle \
    [replace_field [lindex $lines $middle] 1 1.8O]] \n]\n
write_text garbled_nan.txt [join [lreplace $lines $middle $middle \
    [replace_field [lindex $lines $middle] 1 nan]] \n]\n
write_text garbled_inf.txt [join [lreplace $lines $middle $middle \
    [replace_field [lindex $lines $middle] 1 inf]] \n]\n
write_text garbled_extra_field.txt [join [lreplace $lines $middle $middle \
    "[lindex $lines $middle] 0.9"] \n]\n
write_text garbled_truncated.txt "[join [lrange $lines 0 end-1] \n]\n[lindex $lines end 0]\n"
write_text no_header.txt [join [lrange $lines 1 end] \n]\n
write_text one_row.txt [join [lrange $lines 0 1] \n]\n
write_text empty.txt ""
