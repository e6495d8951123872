# Shared steps of the command benches: decks, ngspice runs, frequency and the trim step.
set ::bench_root [file normalize [file join [file dirname [info script]] ..]]
source [file join $::bench_root meas clock.tcl]
source [file join $::bench_root bench pulses.tcl]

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

# LEVELS ABOVE THE LEAF CELLS
# The sign-off tool supplies the listed cells; the levels above them are read here with their
# includes written out and $ROOT filled in, as the tool does for plain decks. A level that the
# tool's netlist already holds (the extracted core) is left out, so that its copy is simulated.
proc levels_text {path supplied} {
    set out {}
    set skip 0
    foreach line [split [slurp $path] \n] {
        if {[regexp -nocase {^\.include\s+"?([^"\s]+)"?} $line -> name]} {
            append out [levels_text [file join [file dirname $path] $name] $supplied]
            continue
        }
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> cell] && [string tolower $cell] in $supplied} {
            set skip 1
        }
        if {!$skip} {
            append out [string map [list {$ROOT} $::bench_root] $line] \n
        }
        if {$skip && [regexp -nocase {^\.ends\M} $line]} {
            set skip 0
        }
    }
    return $out
}

proc supplied_cells {netlist} {
    set cells {}
    foreach {- cell} [regexp -all -inline -line -nocase {^\.subckt\s+(\S+)} [slurp $netlist]] {
        lappend cells [string tolower $cell]
    }
    return $cells
}

# DECKS
# Header and netlist come from the sign-off tool; temp, when given, replaces the corner's.
proc write_deck {name body {temp ""}} {
    set dir $::env(SIGNOFF_DIR)
    set header [slurp $::env(SIGNOFF_HEADER)]
    if {$temp ne ""} {
        if {![regsub -line {^\.temp .*$} $header ".temp $temp" header]} {
            fail "the header names no temperature"
        }
    }
    set levels [file join $dir levels.spice]
    if {![file exists $levels]} {
        spit $levels [levels_text [file join $::bench_root spice moonrise_osc.spice] \
            [supplied_cells $::env(SIGNOFF_NETLIST)]]
    }
    spit [file join $dir $name.sp] [join [list "moonrise-osc $name" $header \
        ".include \"$::env(SIGNOFF_NETLIST)\"" ".include \"$levels\"" \
        ".include \"[file join $::bench_root bench pins.inc]\"" $body ".end"] \n]
}

proc run_deck {name} {
    set dir $::env(SIGNOFF_DIR)
    set log [file join $dir $name.log]
    set status [catch {exec -ignorestderr sh -c "cd '$dir' && ngspice -b $name.sp > $name.log 2>&1"} message]
    set text [slurp $log]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small} $line]} {
            fail "ngspice in $name: [string trim $line]"
        }
    }
    if {$status} {
        fail "ngspice in $name ended with: $message"
    }
    return $text
}

# The macro with EN rising at 0.1 us and TRIM at code; extra is more instance text.
proc macro_netlist {code {vdd_source ""} {extra ""}} {
    if {$vdd_source eq ""} {
        set vdd_source "vvdd vdd 0 {vdd}"
    }
    return [join [list ".param code=$code tref=250n tref_delay=37n" $vdd_source \
        "ven en_src 0 pwl(0 0 0.1u 0 0.101u {vdd})" "ren en_src en 1k" \
        "xdut vdd 0 en clkref trim5 trim4 trim3 trim2 trim1 trim0 clk ready moonrise_osc $extra"] \n]
}

# The same as a batch deck that runs to stop and writes CLK, READY and saves to wave.txt.
proc macro_body {code stop {vdd_source ""} {extra ""} {saves ""}} {
    return [join [list [macro_netlist $code $vdd_source $extra] \
        ".control" "save v(clk) v(ready) $saves" "tran 0.1n $stop 0 0.6n" \
        "set wr_vecnames" "set wr_singlescale" "wrdata wave.txt v(clk) v(ready) $saves" ".endc"] \n]
}

# Frequency of CLK in MHz between two times of a waveform file, over at least count periods.
proc file_mhz {file vdd from to count} {
    set options [list --signal clk --vdd $vdd --from $from --min-cycles $count]
    if {$to ne ""} {
        lappend options --to $to
    }
    if {[catch {::clockmeas::measure $file {*}$options} figures]} {
        fail "[file tail $file]: $figures"
    }
    return [dict get $figures freq_mhz]
}

# NGSPICE SESSION
# One transient that stops, lets this script decide and resumes, with ngspice in pipe mode.
# One session is open at a time; stops are counted, never timed.
set ::session_limit 40e-6
set ::session_stops 12

proc session_open {name} {
    set dir $::env(SIGNOFF_DIR)
    set ::session(name) $name
    set ::session(log) [open [file join $dir $name.log] w]
    set ::session(channel) [open [list | sh -c "cd '$dir' && exec ngspice -p $name.sp 2>&1"] r+]
    fconfigure $::session(channel) -buffering line
    set ::session(started) 0
    set ::session(stops) 0
    set ::session(now) 0
    session_send "set num_threads=1"
    session_send "set noaskquit"
    session_send "set wr_vecnames"
    session_send "set wr_singlescale"
    session_send "save v(clk) v(ready)"
}

proc session_send {command} {
    set channel $::session(channel)
    puts $channel $command
    puts $channel "echo @@done@@"
    set text {}
    while {1} {
        if {[gets $channel line] < 0} {
            fail "ngspice in $::session(name) ended during '$command'"
        }
        if {[string trim $line] eq "@@done@@"} {
            break
        }
        puts $::session(log) $line
        if {[regexp -nocase {^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small} $line]} {
            fail "ngspice in $::session(name): [string trim $line]"
        }
        append text $line \n
    }
    return $text
}

# Runs the transient on to a time, from its start or from the last stop, and writes CLK and
# READY to NAME.txt.
proc session_run_to {time} {
    if {[incr ::session(stops)] > $::session_stops} {
        fail "$::session(name) needed more than $::session_stops stops"
    }
    if {$time > $::session_limit} {
        fail "$::session(name) would run past [expr {$::session_limit * 1e6}] us"
    }
    session_send "stop when time = $time"
    if {$::session(started)} {
        set text [session_send resume]
    } else {
        set text [session_send "tran 0.1n $::session_limit 0 0.6n"]
        set ::session(started) 1
    }
    if {![regexp {condition met: stop} $text]} {
        fail "ngspice in $::session(name) did not stop at $time s"
    }
    set ::session(now) $time
    set file [file join $::env(SIGNOFF_DIR) $::session(name).txt]
    file delete $file
    session_send "wrdata $file v(clk) v(ready)"
    return $file
}

proc session_close {} {
    catch {puts $::session(channel) quit}
    catch {close $::session(channel)}
    close $::session(log)
}

# Runs on until READY has risen and returns its time.
proc session_ready {vdd} {
    set time 3.0e-6
    for {set tries 0} {$tries < 5} {incr tries} {
        set file [session_run_to $time]
        set rise [first_rise [clock_edges $file ready $vdd]]
        if {$rise ne ""} {
            return $rise
        }
        set time [expr {$time + 0.5e-6}]
    }
    fail "READY never rose in $::session(name)"
}

# Runs on until count whole CLK periods lie after a time and returns their frequency in MHz.
# period is a guess that sets the first stop; a short guess costs one more stop.
proc session_mhz {vdd from count period} {
    set to [expr {$from + ($count + 0.6) * $period}]
    for {set tries 0} {$tries < 4} {incr tries} {
        set file [session_run_to $to]
        set rises {}
        foreach edge [clock_edges $file clk $vdd] {
            lassign $edge at rising
            if {$rising && $at >= $from} {
                lappend rises $at
            }
        }
        if {[llength $rises] > $count} {
            return [file_mhz $file $vdd $from "" $count]
        }
        if {[llength $rises] >= 2} {
            set period [expr {([lindex $rises end] - [lindex $rises 0]) / ([llength $rises] - 1)}]
        }
        set to [expr {$to + ($count + 1 - [llength $rises] + 0.6) * $period}]
    }
    fail "fewer than $count CLK periods after $from s in $::session(name)"
}

# CLK pulses that are runts after READY, and READY falls after it first rose. A pulse is judged
# against the period of its own part of the run: before the TRIM change, after it, or the shorter
# of the two where it spans the change.
proc session_upsets {vdd t_ready t_change f_before f_after} {
    set file [file join $::env(SIGNOFF_DIR) $::session(name).txt]
    set before [expr {1e-6 / $f_before}]
    set after [expr {1e-6 / $f_after}]
    set runts 0
    foreach pulse [clock_pulses [clock_edges $file clk $vdd]] {
        lassign $pulse start end
        if {$end <= $t_ready} continue
        if {$end <= $t_change} {
            set period $before
        } elseif {$start >= $t_change} {
            set period $after
        } else {
            set period [expr {min($before, $after)}]
        }
        if {[is_runt $pulse $period]} { incr runts }
    }
    set falls 0
    foreach edge [clock_edges $file ready $vdd] {
        lassign $edge at rising
        if {!$rising && $at > $t_ready} {
            incr falls
        }
    }
    return [list $runts $falls]
}

# FREQUENCY OF ONE RUN
# The macro at a code, from READY for 4 periods; temp and extra as for write_deck and macro_netlist.
set ::periods 4
set ::settle 0.1e-6

proc macro_mhz {name code {temp ""} {extra ""}} {
    set vdd $::env(SIGNOFF_VDD)
    write_deck $name [macro_netlist $code "" $extra] $temp
    session_open $name
    set t_ready [session_ready $vdd]
    set f [session_mhz $vdd [expr {$t_ready + $::settle}] $::periods 250e-9]
    session_close
    return $f
}

# TRIM STEP
# Until the real-number model exists, the code comes from f(32) at 27 C and the ladder's
# designed tap ratios: f(code) = f(32) x(32) / x(code), with x = R(tap) - R(VL)/2 in ohms.
proc ladder_ratios {} {
    set text [slurp [file join $::bench_root spice mr_ladder.spice]]
    if {![regexp -line {^\* units: ohm at tt, 27 C, r_vl=([0-9.]+)$} $text -> r_vl]} {
        fail "spice/mr_ladder.spice has no unit line"
    }
    set taps [regexp -all -inline -line {^\* +(\d+): +([0-9.]+) +[0-9.]+$} $text]
    if {[llength $taps] != 192} {
        fail "spice/mr_ladder.spice has [expr {[llength $taps] / 3}] taps, not 64"
    }
    set x {}
    set expected 0
    foreach {- code ohms} $taps {
        if {$code != $expected} {
            fail "spice/mr_ladder.spice lists tap $code where tap $expected belongs"
        }
        lappend x [expr {$ohms - $r_vl / 2.0}]
        incr expected
    }
    set ratios {}
    foreach value $x {
        lappend ratios [expr {[lindex $x 32] / $value}]
    }
    return $ratios
}

proc pick_code {f32 {target 4.0}} {
    set best ""
    set code 0
    foreach ratio [ladder_ratios] {
        set error [expr {abs($f32 * $ratio - $target)}]
        if {$best eq "" || $error < $best} {
            set best $error
            set chosen $code
        }
        incr code
    }
    return $chosen
}

# f(32) at 27 C and the corner's supply, then the code for 4.00 MHz, set in the same transient.
# f(32) only picks the code, so 2 periods do; a code step is 0.9 %. TRIM then moves while the
# macro runs: the taps settle for 0.3 us, then f(code) is measured over 4 periods, and
# runts or a READY fall anywhere after READY are printed, since the change must cause neither.
# Returns the code and f(code) in MHz.
set ::trim_settle 0.3e-6
set ::pick_periods 2

proc trim_step {} {
    set vdd $::env(SIGNOFF_VDD)
    write_deck trim [macro_netlist 32] 27
    session_open trim
    set t_ready [session_ready $vdd]
    set f32 [session_mhz $vdd [expr {$t_ready + $::settle}] $::pick_periods 300e-9]
    set code [pick_code $f32]
    for {set bit 0} {$bit < 6} {incr bit} {
        session_send "alter vtrim$bit dc = [expr {(($code >> $bit) & 1) * $vdd}]"
    }
    set t_change $::session(now)
    set ratio [lindex [ladder_ratios] $code]
    set f_code [session_mhz $vdd [expr {$t_change + $::trim_settle}] $::periods [expr {1e-6 / ($f32 * $ratio)}]]
    lassign [session_upsets $vdd $t_ready $t_change $f32 $f_code] runts falls
    session_close
    puts [format "f32_mhz = %.5f" $f32]
    puts "code = $code"
    puts [format "change_us = %.4f" [expr {$t_change * 1e6}]]
    puts "change_runts = $runts"
    puts "change_ready_falls = $falls"
    return [list $code $f_code]
}
