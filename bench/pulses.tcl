# CLK pulses and READY from a waveform file, for the macro benches.

# Crossings of VDD/2 as a list of {time rising full}, where full tells whether the level
# that ended at this crossing reached 90 % (or 10 %) of VDD.
proc clock_edges {file column vdd} {
    lassign [::clockmeas::read_wave $file [list $column]] times columns
    set supply [lrepeat [llength $times] $vdd]
    set edges {}
    foreach {at rising full} [::clockmeas::crossings $times [lindex $columns 0] $supply] {
        lappend edges [list $at $rising $full]
    }
    return $edges
}

proc first_rise {edges {after -1}} {
    foreach edge $edges {
        lassign $edge at rising
        if {$rising && $at > $after} {
            return $at
        }
    }
    return ""
}

# Whole pulses between two crossings, as {start end high full}.
proc clock_pulses {edges} {
    set pulses {}
    for {set i 1} {$i < [llength $edges]} {incr i} {
        lassign [lindex $edges [expr {$i - 1}]] start rising
        lassign [lindex $edges $i] end - full
        lappend pulses [list $start $end $rising $full]
    }
    return $pulses
}

# Median rising-to-rising interval of the pulses that start in a window.
proc median_period {edges from to} {
    set rises {}
    foreach edge $edges {
        lassign $edge at rising
        if {$rising && $at >= $from && $at <= $to} {
            lappend rises $at
        }
    }
    if {[llength $rises] < 5} {
        puts stderr "error: fewer than four CLK periods between [format %.3g $from] and [format %.3g $to] s"
        exit 1
    }
    set periods {}
    for {set i 1} {$i < [llength $rises]} {incr i} {
        lappend periods [expr {[lindex $rises $i] - [lindex $rises [expr {$i - 1}]]}]
    }
    set periods [lsort -real $periods]
    return [lindex $periods [expr {[llength $periods] / 2}]]
}

# A pulse is a runt when it is shorter than the fraction of the period or misses full swing.
proc is_runt {pulse period} {
    lassign $pulse start end high full
    expr {!$full || $end - $start < 0.4 * $period}
}

# The first rising edge after a time that starts a correct high pulse and a correct low pulse.
proc first_correct_rise {pulses period after} {
    for {set i 0} {$i + 1 < [llength $pulses]} {incr i} {
        set pulse [lindex $pulses $i]
        lassign $pulse start end high
        if {$high && $start > $after && ![is_runt $pulse $period]
                && ![is_runt [lindex $pulses [expr {$i + 1}]] $period]} {
            return $start
        }
    }
    return ""
}

# Runts among the whole pulses that end after a time.
proc count_runts {pulses period after} {
    set runts 0
    foreach pulse $pulses {
        if {[lindex $pulse 1] > $after && [is_runt $pulse $period]} { incr runts }
    }
    return $runts
}

# The first correct rising edge after a time, or an error naming the event it should follow.
proc require_first_rise {pulses period after event file} {
    set first [first_correct_rise $pulses $period $after]
    if {$first eq ""} {
        puts stderr "error: no correct CLK edge after $event in $file"
        exit 1
    }
    return $first
}

# READY's last rising crossing, after which it stays high to the end of the file.
proc after_ready {file vdd} {
    set last ""
    foreach edge [clock_edges $file ready $vdd] {
        lassign $edge at rising
        set last [expr {$rising ? $at : ""}]
    }
    if {$last eq ""} {
        puts stderr "error: READY is not high at the end of $file"
        exit 1
    }
    return $last
}
