# Shared steps of the command benches: decks, ngspice runs, frequency and the trim step.
set ::bench_root [file normalize [file join [file dirname [info script]] ..]]
source [file join $::bench_root meas clock.tcl]
source [file join $::bench_root bench pulses.tcl]
source [file join $::bench_root bench blocks.tcl]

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
set ::session_stops 40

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
    session_send "save v(clk) v(ready) v(xdut.raw_clk) v(xdut.xcore.vh) v(xdut.xcore.vl)"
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

# Runs the transient on to a time, from its start or from the last stop, and writes CLK, READY,
# raw_clk and vh to NAME.txt. A time that the run has passed already needs no run.
proc session_run_to {time} {
    set file [file join $::env(SIGNOFF_DIR) $::session(name).txt]
    if {$::session(started) && $time <= $::session(now) && [file exists $file]} {
        return $file
    }
    if {[incr ::session(stops)] > $::session_stops} {
        fail "$::session(name) needed more than $::session_stops stops"
    }
    if {$time > $::session_limit} {
        fail "$::session(name) would run past [expr {$::session_limit * 1e6}] us"
    }
    # A stop on time = X was missed once at slow, so the stop is on time > X. ngspice keeps
    # every stop, and an old one would hold at once, so they go before each resume; the save
    # list of a run that has started stays as it is.
    if {$::session(started)} {
        session_send "delete all"
    }
    session_send "stop when time > $time"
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
    session_send "wrdata $file v(clk) v(ready) v(xdut.raw_clk) v(xdut.xcore.vh) v(xdut.xcore.vl)"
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

# LADDER SETTLED
# The ladder settles with its own time constant after a step of VDD, and after the release the
# reference inputs' charge moves vh and vl to their running levels. A window opens once the mean
# of vh - vl/2, which sets the half period, over a period of raw_clk has moved by less than
# 0.28 mV from the period before: within about 0.5 mV of its settled value for time constants
# of about a period (0.29 us at tt, 0.33 us at slow), or 0.1 % of f. Means are over whole
# periods, between rises of raw_clk, so that the dips at each connection of a reference input
# average out. Returns the time, no earlier than from, at which the window may open.
set ::settle_step 0.28e-3
set ::settle_periods 12

proc wave_mean {times values from to} {
    set sum 0.0
    set last_t ""
    foreach t $times v $values {
        if {$last_t ne "" && $t > $from && $last_t < $to} {
            set a [expr {max($last_t, $from)}]
            set b [expr {min($t, $to)}]
            set slope [expr {($v - $last_v) / ($t - $last_t)}]
            set va [expr {$last_v + $slope * ($a - $last_t)}]
            set vb [expr {$last_v + $slope * ($b - $last_t)}]
            set sum [expr {$sum + 0.5 * ($va + $vb) * ($b - $a)}]
        }
        set last_t $t
        set last_v $v
    }
    return [expr {$sum / ($to - $from)}]
}

proc session_settled {vdd from period} {
    set file [file join $::env(SIGNOFF_DIR) $::session(name).txt]
    for {set tries 0} {$tries <= $::settle_periods} {incr tries} {
        if {$tries > 0 || ![file exists $file]} {
            set file [session_run_to [expr {$::session(now) + 2 * $period}]]
        }
        lassign [::clockmeas::read_wave $file {xdut.raw_clk xdut.xcore.vh xdut.xcore.vl}] times columns
        set level [lmap h [lindex $columns 1] l [lindex $columns 2] {expr {$h - 0.5 * $l}}]
        set rises {}
        foreach edge [clock_edges $file xdut.raw_clk $vdd] {
            lassign $edge at rising
            if {$rising} {
                lappend rises $at
            }
        }
        for {set k 2} {$k < [llength $rises]} {incr k} {
            lassign [lrange $rises [expr {$k - 2}] $k] a b c
            if {$c < $from} continue
            set step [expr {abs([wave_mean $times $level $b $c] - [wave_mean $times $level $a $b])}]
            if {$step < $::settle_step} {
                return $c
            }
        }
    }
    fail "vh - vl/2 in $::session(name) had not settled [expr {$::settle_periods}] periods after [expr {$from * 1e6}] us"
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
    set from [session_settled $vdd [expr {$t_ready + $::settle}] 250e-9]
    set f [session_mhz $vdd $from $::periods 250e-9]
    session_close
    return $f
}

# TRIM
# The real-number model, fed by this corner's block decks at 27 C and the corner's supply,
# picks the code nearest 4.00 MHz. Returns the code, f at every code and the parameters.
proc nearest_code {f {target 4.0}} {
    set best ""
    set code 0
    foreach mhz $f {
        set error [expr {abs($mhz - $target)}]
        if {$best eq "" || $error < $best} {
            set best $error
            set chosen $code
        }
        incr code
    }
    return $chosen
}

proc model_trim {} {
    lassign [model_sweep [model_parameters]] f p
    set code [nearest_code $f]
    print_parameters $p
    puts "model_code = $code"
    puts [format "f_model_mhz = %.5f" [lindex $f $code]]
    trim_room $f
    return [list $code $f $p]
}

# Room that the code range leaves for a part whose f runs slower or faster than this one's by
# mismatch: how far f may fall before code 0 no longer reaches 3.96 MHz, and how far it may rise
# before code 63 no longer comes under 4.04 MHz, in % of f. room_pct is the smaller.
proc trim_room {f} {
    set slower [expr {100 * (1 - 3.96 / [lindex $f 0])}]
    set faster [expr {100 * (4.04 / [lindex $f 63] - 1)}]
    puts [format "room_slower_pct = %.3f\nroom_faster_pct = %.3f\nroom_pct = %.3f" $slower $faster [expr {min($slower, $faster)}]]
}

# LADDER SETTLING AFTER A TRIM CHANGE
# The bias and the drawn core at 27 C, TRIM stepped between two codes at 20 ns.
# The wait is the last time vh is more than 0.5 mV from its value at the end, 3 us later.
proc ladder_settle {from to} {
    set vdd $::env(SIGNOFF_VDD)
    set sources {}
    for {set bit 0} {$bit < 6} {incr bit} {
        set old [expr {(($from >> $bit) & 1) * $vdd}]
        set new [expr {(($to >> $bit) & 1) * $vdd}]
        lappend sources "vtrim$bit trim$bit 0 pwl(0 $old 20n $old 21n $new)" \
            "vtrim_b$bit trim_b$bit 0 pwl(0 [expr {$vdd - $old}] 20n [expr {$vdd - $old}] 21n [expr {$vdd - $new}])"
    }
    set body [join [list [drawn_core [join $sources \n]] \
        "vleg_a xcore.leg_a 0 0.3" "vleg_b xcore.leg_b 0 0.3" \
        ".control" "save v(xcore.vh)" "tran 1n 3u 0 5n" \
        "set wr_vecnames" "set wr_singlescale" "wrdata ladder_settle.txt v(xcore.vh)" ".endc"] \n]
    block_deck ladder_settle $body
    run_deck ladder_settle
    set columns [wrdata_columns [file join $::env(SIGNOFF_DIR) ladder_settle.txt]]
    set times [dict get $columns time]
    set vh [dict get $columns v(xcore.vh)]
    if {[lindex $times end] < 2.99e-6} {
        fail "ladder_settle ended at [lindex $times end] s"
    }
    set final [lindex $vh end]
    set wait 0.0
    foreach t $times v $vh {
        if {abs($v - $final) > 0.5e-3} {
            set wait $t
        }
    }
    if {$wait > 2.5e-6} {
        fail "vh was still more than 0.5 mV from its end value at [expr {$wait * 1e6}] us"
    }
    return [expr {max($wait - 20e-9, 0.0)}]
}

# THE TRIM RUN
# The macro starts at the model's code at 27 C and the corner's supply, and f is measured over
# the trim step's periods after READY; trim.model_err_pct compares it with the model there.
# A nominal part keeps that code. A mismatch sample's offsets and tap ratios are not in the
# block decks, so the measured f calibrates the model's sweep, the calibrated sweep picks the
# code again, and where it differs TRIM moves in the same transient; no window opens before
# vh has settled within 0.5 mV. Runts or a READY fall after READY are printed, since the change
# must cause neither.
set ::trim_target 4.0

proc trim_run {} {
    set vdd $::env(SIGNOFF_VDD)
    lassign [model_trim] code f p
    set f32 [lindex $f 32]
    set lowest [tcl::mathfunc::min {*}$f]
    set highest [tcl::mathfunc::max {*}$f]
    set step 0.0
    for {set k 1} {$k < 64} {incr k} {
        set step [expr {max($step, abs([lindex $f $k] / [lindex $f [expr {$k - 1}]] - 1))}]
    }
    puts [format "lo_ratio = %.5f\nhi_ratio = %.5f\nstep_pct = %.4f" \
        [expr {$lowest / $f32}] [expr {$highest / $f32}] [expr {100 * $step}]]

    write_deck trim [macro_netlist $code] 27
    session_open trim
    set t_ready [session_ready $vdd]
    set f_model [lindex $f $code]
    set from [session_settled $vdd [expr {$t_ready + $::settle}] [expr {1e-6 / $f_model}]]
    puts [format "ready_wait_us = %.4f" [expr {($from - $t_ready) * 1e6}]]
    set f_start [session_mhz $vdd $from $::periods [expr {1e-6 / $f_model}]]
    set ratio [expr {$f_start / $f_model}]
    puts [format "model_err_pct = %.4f" [expr {100 * abs($f_start / $f_model - 1)}]]
    puts [format "f_start_mhz = %.5f" $f_start]

    set final $code
    set t_change $::session(now)
    set f_final $f_start
    if {$::env(SIGNOFF_SEED) ne ""} {
        set final [nearest_code [lmap mhz $f {expr {$mhz * $ratio}}]]
        puts [format "calibration = %.5f" $ratio]
    }
    if {$final != $code} {
        for {set bit 0} {$bit < 6} {incr bit} {
            session_send "alter vtrim$bit dc = [expr {(($final >> $bit) & 1) * $vdd}]"
        }
        set wait [ladder_settle $code $final]
        puts [format "settle_us = %.4f" [expr {$wait * 1e6}]]
        set f_final [session_mhz $vdd [expr {$t_change + $wait}] $::periods [expr {1e-6 / ($ratio * [lindex $f $final])}]]
    }
    lassign [session_upsets $vdd $t_ready $t_change $f_start $f_final] runts falls
    session_close
    puts [format "sim_us = %.3f" [expr {$::session(now) * 1e6}]]
    puts "code = $final"
    puts "change_runts = $runts"
    puts "change_ready_falls = $falls"
    puts [format "f_mhz = %.5f" $f_final]
}
