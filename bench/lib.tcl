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
# The sign-off tool supplies the leaf cells; the top and core levels are read here with
# their includes written out and $ROOT filled in, as the tool does for plain decks.
proc levels_text {path} {
    set out {}
    foreach line [split [slurp $path] \n] {
        if {[regexp -nocase {^\.include\s+"?([^"\s]+)"?} $line -> name]} {
            append out [levels_text [file join [file dirname $path] $name]]
        } else {
            append out [string map [list {$ROOT} $::bench_root] $line] \n
        }
    }
    return $out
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
        spit $levels [levels_text [file join $::bench_root spice moonrise_osc.spice]]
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

# The macro with EN rising at 0.3 us, TRIM at code, and CLK saved; extra is more deck text.
proc macro_body {code stop {vdd_source ""} {extra ""} {saves ""}} {
    if {$vdd_source eq ""} {
        set vdd_source "vvdd vdd 0 {vdd}"
    }
    return [join [list ".param code=$code tref=250n tref_delay=37n" $vdd_source \
        "ven en_src 0 pwl(0 0 0.3u 0 0.301u {vdd})" "ren en_src en 1k" \
        "xdut vdd 0 en clkref trim5 trim4 trim3 trim2 trim1 trim0 clk ready moonrise_osc $extra" \
        ".control" "save v(clk) v(ready) $saves" "tran 0.1n $stop 0 0.4n" \
        "set wr_vecnames" "set wr_singlescale" "wrdata wave.txt v(clk) v(ready) $saves" ".endc"] \n]
}

# Frequency of CLK in MHz over a window of the last run; from "" means after READY.
proc clock_mhz {name vdd {from ""} {to ""}} {
    set file [file join $::env(SIGNOFF_DIR) $name.txt]
    file rename -force [file join $::env(SIGNOFF_DIR) wave.txt] $file
    if {$from eq ""} {
        set from [expr {[after_ready $file $vdd] + 100e-9}]
    }
    set options [list --signal clk --vdd $vdd --from $from --min-cycles 20]
    if {$to ne ""} {
        lappend options --to $to
    }
    if {[catch {::clockmeas::measure $file {*}$options} figures]} {
        fail "$name: $figures"
    }
    return [dict get $figures freq_mhz]
}

# TRIM STEP
# Until the real-number model exists, the code comes from f(32) at 27 C and the ladder's
# designed tap ratios: f(code) = f(32) x(32) / x(code), with x = V(tap) - VL/2 in units.
proc ladder_ratios {} {
    set text [slurp [file join $::bench_root spice mr_ladder.spice]]
    if {![regexp -line {^\* units: r_high=(\S+) r_fine=(\S+) n_vl=(\d+) n_bulk=(\d+)$} $text -> r_high r_fine n_vl n_bulk]} {
        fail "spice/mr_ladder.spice has no unit line"
    }
    set taps [regexp -all -inline -line {^\* +\d+: +(\d+)$} $text]
    if {[llength $taps] != 128} {
        fail "spice/mr_ladder.spice has [expr {[llength $taps] / 2}] taps, not 64"
    }
    set x {}
    foreach {- count} $taps {
        lappend x [expr {($n_vl + $n_bulk) * $r_high + $count * $r_fine - $n_vl * $r_high / 2.0}]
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

# f(32) at 27 C and the corner's supply, then the code for 4.00 MHz. The run is long enough for
# 21 periods after READY at 3.0 MHz, which slow parts with mismatch reach.
proc trim_step {} {
    write_deck trim32 [macro_body 32 10.5u] 27
    run_deck trim32
    set f32 [clock_mhz trim32 $::env(SIGNOFF_VDD)]
    set code [pick_code $f32]
    puts [format "f32_mhz = %.5f" $f32]
    puts "code = $code"
    return $code
}
