#!/usr/bin/env tclsh

namespace eval ::clockmeas {
    variable usage "usage: tclsh meas/clock.tcl FILE --signal NAME\
        ?--vdd V|COLUMN? ?--from T? ?--to T? ?--min-cycles N? ?--runt-fraction F?\
        ?--cmp1 NAME --cmp2 NAME? ?--prefix P?"
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    variable scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12}
}

proc ::clockmeas::fail {message} {
    throw CLOCKMEAS $message
}

# OPTIONS

proc ::clockmeas::parse_time {option text} {
    variable number
    variable scale
    if {![regexp -nocase "^($number)(meg|\[fpnumkgt\])?s?\$" $text -> value suffix]} {
        fail "$option needs a time in seconds, not '$text'"
    }
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scale [string tolower $suffix]]}]
    }
    return [expr {double($value)}]
}

proc ::clockmeas::parse_options {arguments} {
    variable usage
    set options [dict create file "" signal "" vdd 1.8 from "" to "" min_cycles 20 \
        runt_fraction 0.4 cmp1 "" cmp2 "" prefix ""]
    set keys {--signal signal --vdd vdd --from from --to to --min-cycles min_cycles \
        --runt-fraction runt_fraction --cmp1 cmp1 --cmp2 cmp2 --prefix prefix}

    set files {}
    for {set i 0} {$i < [llength $arguments]} {incr i} {
        set word [lindex $arguments $i]
        if {[dict exists $keys $word]} {
            if {$i + 1 >= [llength $arguments]} {
                fail "$word needs a value"
            }
            dict set options [dict get $keys $word] [lindex $arguments [incr i]]
        } elseif {[string match -* $word]} {
            fail "unknown option $word ($usage)"
        } else {
            lappend files $word
        }
    }

    # checks
    if {[llength $files] != 1} {
        fail "exactly one waveform file is needed ($usage)"
    }
    dict set options file [lindex $files 0]
    if {[dict get $options signal] eq ""} {
        fail "--signal is required"
    }
    if {([dict get $options cmp1] eq "") != ([dict get $options cmp2] eq "")} {
        fail "--cmp1 and --cmp2 go together"
    }
    set vdd [dict get $options vdd]
    if {[string is double -strict $vdd] && !($vdd > 0)} {
        fail "--vdd must be positive, not '$vdd'"
    }
    foreach key {from to} {
        if {[dict get $options $key] ne ""} {
            dict set options $key [parse_time --$key [dict get $options $key]]
        }
    }
    if {[dict get $options from] ne "" && [dict get $options to] ne ""
            && [dict get $options from] >= [dict get $options to]} {
        fail "--from must lie before --to"
    }
    set count [dict get $options min_cycles]
    if {![string is integer -strict $count] || $count < 1} {
        fail "--min-cycles must be a whole number of at least 1, not '$count'"
    }
    set fraction [dict get $options runt_fraction]
    if {![string is double -strict $fraction] || !($fraction > 0 && $fraction < 1)} {
        fail "--runt-fraction must lie between 0 and 1, not '$fraction'"
    }
    if {[regexp {\s} [dict get $options prefix]]} {
        fail "--prefix must not hold white space"
    }
    return $options
}

# WAVEFORM FILE

# ngspice names a node voltage either v(x) or x depending on how it was written, so
# both spellings are tried before a column is called unknown.
proc ::clockmeas::column_index {path header name} {
    set spellings [list $name]
    if {[regexp -nocase {^v\((.+)\)$} $name -> inner]} {
        lappend spellings $inner
    } else {
        lappend spellings "v($name)"
    }
    foreach spelling $spellings {
        foreach mode {{} -nocase} {
            set hits [lsearch -all -exact {*}$mode $header $spelling]
            if {[llength $hits] == 1} {
                return [lindex $hits 0]
            }
            if {[llength $hits] > 1} {
                fail "$path: column '$name' appears [llength $hits] times"
            }
        }
    }
    fail "$path: no column '$name' (columns: [join $header { }])"
}

proc ::clockmeas::read_wave {path names} {
    variable number

    if {![file exists $path]} {
        fail "$path: no such file"
    }
    if {[file isdirectory $path]} {
        fail "$path: is a directory, not a waveform file"
    }
    if {[catch {open $path r} channel]} {
        fail "$path: cannot open ($channel)"
    }
    if {[catch {read $channel} data]} {
        catch {close $channel}
        fail "$path: cannot read ($data)"
    }
    close $channel
    set lines [split $data \n]

    # header
    set first 0
    while {$first < [llength $lines] && [string trim [lindex $lines $first]] eq ""} {
        incr first
    }
    if {$first == [llength $lines]} {
        fail "$path: empty file"
    }
    set header [regexp -all -inline {\S+} [lindex $lines $first]]
    foreach name $header {
        if {[regexp "^$number\$" $name]} {
            fail "$path: no header line (line [expr {$first + 1}] holds numbers)"
        }
    }
    set width [llength $header]
    set indices [lmap name $names {column_index $path $header $name}]

    # The full pattern is slow on large files, so rows go through scan and llength while the
    # body holds nothing but number characters, and through the pattern otherwise.
    set offset 0
    foreach line [lrange $lines 0 $first] {
        incr offset [expr {[string length $line] + 1}]
    }
    set plain [expr {![regexp -start $offset {[^-+0-9eE.\s]} $data]}]
    unset data
    set format "[string repeat {%g } $width]%s"
    set fields {}
    for {set i 0} {$i <= $width} {incr i} {
        lappend fields field$i
    }
    set pattern "^\\s*$number"
    if {$width > 1} {
        append pattern "(?:\\s+$number){[expr {$width - 1}]}"
    }
    append pattern "\\s*\$"

    # rows
    set rows {}
    set line_number $first
    foreach line [lrange $lines [expr {$first + 1}] end] {
        incr line_number
        if {$plain && [llength $line] == $width && [scan $line $format {*}$fields] == $width} {
            lappend rows $line
            continue
        }
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp $pattern $line]} {
            lappend rows $line
            continue
        }
        set tokens [regexp -all -inline {\S+} $line]
        if {[llength $tokens] != $width} {
            fail "$path: line [expr {$line_number + 1}] has [llength $tokens] fields,\
                the header has $width"
        }
        foreach field $tokens {
            if {![regexp "^$number\$" $field]} {
                fail "$path: line [expr {$line_number + 1}] holds '[string range $field 0 23]',\
                    which is not a number"
            }
        }
    }
    unset lines
    if {[llength $rows] < 2} {
        fail "$path: [llength $rows] data rows, at least 2 are needed"
    }

    # columns
    set times [lmap row $rows {lindex $row 0}]
    set previous [lindex $times 0]
    set row_number 0
    foreach time $times {
        incr row_number
        if {$time < $previous} {
            fail "$path: time runs backwards at data row $row_number"
        }
        set previous $time
    }
    set columns [lmap index $indices {lmap row $rows {lindex $row $index}}]
    return [list $times $columns]
}

# CROSSINGS

# Returns a flat list of time, rising and full for every crossing of half the supply.
# full tells whether the pulse that ends at this crossing reached 90 % of the supply
# (high) or 10 % (low). A sample lying exactly on the threshold keeps the previous side.
proc ::clockmeas::crossings {times values supply} {
    set result {}
    set side 0
    set full 0
    set time_before 0.0
    set delta_before 0.0
    foreach time $times value $values vdd $supply {
        set delta [expr {$value - 0.5 * $vdd}]
        set now [expr {$delta > 0 ? 1 : ($delta < 0 ? -1 : 0)}]
        if {$now != 0 && $now != $side} {
            if {$side != 0} {
                set at [expr {$time_before
                    + ($time - $time_before) * $delta_before / ($delta_before - $delta)}]
                lappend result $at [expr {$now > 0}] $full
            }
            set side $now
            set full 0
        }
        if {$side > 0} {
            if {$value >= 0.9 * $vdd} {
                set full 1
            }
        } elseif {$side < 0} {
            if {$value <= 0.1 * $vdd} {
                set full 1
            }
        }
        set time_before $time
        set delta_before $delta
    }
    return $result
}

proc ::clockmeas::rising_times {times values supply} {
    set result {}
    foreach {at rising full} [crossings $times $values $supply] {
        if {$rising} {
            lappend result $at
        }
    }
    return $result
}

# MEASUREMENT

proc ::clockmeas::measure {args} {
    set options [parse_options $args]
    dict with options {}

    # columns
    set names [list $signal]
    set vdd_is_column [expr {![string is double -strict $vdd]}]
    if {$vdd_is_column} {
        lappend names $vdd
    }
    if {$cmp1 ne ""} {
        lappend names $cmp1 $cmp2
    }
    lassign [read_wave $file $names] times columns
    set values [lindex $columns 0]
    if {$vdd_is_column} {
        set supply [lindex $columns 1]
    } else {
        set supply [lrepeat [llength $times] $vdd]
    }
    if {$from eq ""} {
        set from [lindex $times 0]
    }
    if {$to eq ""} {
        set to [lindex $times end]
    }

    # crossings in the window
    set edges {}
    foreach {at rising full} [crossings $times $values $supply] {
        if {$at >= $from && $at <= $to} {
            lappend edges [list $at $rising $full]
        }
    }
    set rises [lsearch -all -exact -index 1 $edges 1]
    set cycles [expr {max([llength $rises] - 1, 0)}]
    if {$cycles < $min_cycles} {
        fail "$file: $cycles whole periods of $signal between $from and $to s,\
            at least $min_cycles are needed"
    }
    set first_rise [lindex $rises 0]
    set last_rise [lindex $rises end]
    set start [lindex $edges $first_rise 0]
    set period [expr {([lindex $edges $last_rise 0] - $start) / $cycles}]
    set runt_width [expr {$runt_fraction * $period}]

    # pulses
    set high_time 0.0
    set high_min Inf
    set low_min Inf
    set runts 0
    set pulses {}
    for {set k 0} {$k < [llength $edges] - 1} {incr k} {
        lassign [lindex $edges $k] begin high
        lassign [lindex $edges $k+1] end - full
        set width [expr {$end - $begin}]
        set runt [expr {$width < $runt_width || !$full}]
        incr runts $runt
        if {$high} {
            set high_min [expr {min($high_min, $width)}]
            if {$k >= $first_rise && $k < $last_rise} {
                set high_time [expr {$high_time + $width}]
            }
        } else {
            set low_min [expr {min($low_min, $width)}]
        }
        lappend pulses $begin $end $high $runt
    }

    set figures [list \
        cycles $cycles \
        period_ns [expr {$period * 1e9}] \
        freq_mhz [expr {1e-6 / $period}] \
        duty_pct [expr {100.0 * $high_time / ($cycles * $period)}] \
        high_min_ns [expr {$high_min * 1e9}] \
        low_min_ns [expr {$low_min * 1e9}] \
        runts $runts]

    # half periods
    if {$cmp1 ne ""} {
        set edges1 [rising_times $times [lindex $columns end-1] $supply]
        set edges2 [rising_times $times [lindex $columns end] $supply]
        set good 0
        set bad 0
        set next1 0
        set next2 0
        foreach {begin end high runt} $pulses {
            set count1 0
            set count2 0
            while {$next1 < [llength $edges1] && [lindex $edges1 $next1] < $begin} {
                incr next1
            }
            while {$next1 < [llength $edges1] && [lindex $edges1 $next1] < $end} {
                incr next1
                incr count1
            }
            while {$next2 < [llength $edges2] && [lindex $edges2 $next2] < $begin} {
                incr next2
            }
            while {$next2 < [llength $edges2] && [lindex $edges2 $next2] < $end} {
                incr next2
                incr count2
            }
            if {$high} {
                set right [expr {$count1 == 0 && $count2 == 2}]
            } else {
                set right [expr {$count1 == 2 && $count2 == 0}]
            }
            if {$right && !$runt} {
                incr good
            } else {
                incr bad
            }
        }
        lappend figures good_halves $good bad_halves $bad
    }

    set result {}
    foreach {name value} $figures {
        dict set result $prefix$name $value
    }
    return $result
}

proc ::clockmeas::report {figures} {
    set lines {}
    foreach {name value} $figures {
        if {[string is wide -strict $value]} {
            lappend lines "$name = $value"
        } else {
            lappend lines [format "%s = %.7g" $name $value]
        }
    }
    return [join $lines \n]
}

proc ::clockmeas::main {arguments} {
    if {[lindex $arguments 0] in {-h --help}} {
        variable usage
        puts $usage
        return 0
    }
    if {[catch {report [measure {*}$arguments]} text options]} {
        if {[lindex [dict get $options -errorcode] 0] ne "CLOCKMEAS"} {
            set text "internal: $text"
        }
        puts stderr "error: [string map {\n { }} $text]"
        return 1
    }
    puts $text
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [::clockmeas::main $::argv]
}
