#!/usr/bin/env tclsh
# usage: tclsh tools/datasheet_figures.tcl RUN_DIR OUT_DIR RUN_NAME

if {[llength $argv] != 3} {
    puts stderr "error: usage: tclsh tools/datasheet_figures.tcl RUN_DIR OUT_DIR RUN_NAME"
    exit 1
}
lassign $argv run out run_name
set spec [file join $run spec]
set corners {tt slow fast}
set corner_vdd {tt "tt, 1.80 V" slow "slow (ss), 1.62 V" fast "fast (ff), 1.98 V"}
set corner_temp {tt "tt, 27 C" slow "slow (ss), -40 C" fast "fast (ff), 125 C"}

proc fail {message} {
    puts stderr "error: $message"
    exit 1
}

proc slurp {path} {
    if {![file readable $path]} {
        fail "$path is not in the run folder (the bench did not run there or its run folder was removed)"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Figures printed as "name = value" by a bench; a missing or non-numeric one stops the script.
proc figures_of {path names} {
    set text [slurp $path]
    set found {}
    foreach name $names {
        if {![regexp -line "^[string map {. \\.} $name]\\s*=\\s*(\\S+)\\s*$" $text -> value]
            || ![string is double -strict $value]} {
            fail "no figure $name in $path"
        }
        dict set found $name $value
    }
    return $found
}

# Column numbers (from 1, for gnuplot) of named signals in an ngspice wrdata file.
proc columns_of {path signals} {
    if {![file readable $path]} {
        fail "waveform $path is not in the run folder, so its plot cannot be drawn"
    }
    set channel [open $path]
    set header [gets $channel]
    gets $channel
    set second [gets $channel]
    close $channel
    if {$second eq ""} {
        fail "waveform $path holds fewer than two samples"
    }
    set names [regexp -all -inline {\S+} $header]
    if {[lindex $names 0] ne "time"} {
        fail "waveform $path has no time column in its first line"
    }
    set found {}
    foreach signal $signals {
        set index [lsearch -exact $names "v($signal)"]
        if {$index < 0} {
            fail "waveform $path has no column v($signal)"
        }
        dict set found $signal [expr {$index + 1}]
    }
    return $found
}

proc last_time {path} {
    set last [lindex [exec tail -n 1 $path] 0]
    if {![string is double -strict $last]} {
        fail "the last line of $path holds no time"
    }
    return $last
}

# Plots are queued and drawn only once every input has been read, and each PNG replaces the old
# one only after all were drawn, so that a failed run never leaves figures of two runs side by side.
set queue {}

proc plot {name script {wave ""}} {
    lappend ::queue $name [list $script $wave]
}

# An entry with a wave and no script is drawn by plot_osc.tcl.
proc draw {name entry} {
    lassign $entry script wave
    set png [file join $::out $name.png.new]
    if {$wave ne ""} {
        if {[catch {exec tclsh [file join [file dirname [info script]] plot_osc.tcl] $wave $png} message]} {
            error "plot_osc on $name.png: $message"
        }
    } else {
        set script "set terminal pngcairo size 640,400 font \"sans,9\"\nset output \"$png\"\n$script"
        if {[catch {exec gnuplot << $script} message]} {
            error "gnuplot on $name.png: $message"
        }
    }
    if {![file exists $png] || [file size $png] == 0} {
        error "no $png was written"
    }
}

proc draw_all {} {
    if {[auto_execok gnuplot] eq ""} {
        fail "gnuplot is not installed (bash .ci/run installs gnuplot-nox)"
    }
    foreach {name entry} $::queue {
        if {[catch {draw $name $entry} message]} {
            foreach {other -} $::queue {
                file delete [file join $::out $other.png.new]
            }
            fail $message
        }
    }
    foreach {name -} $::queue {
        set png [file join $::out $name.png]
        file rename -force $png.new $png
        puts [format "wrote %-28s %6d bytes" $png [file size $png]]
    }
}

file mkdir $out
set style {
set grid lc rgb "#d0d0d0"
set key top left box opaque
set linetype 1 lc rgb "#1f5fa8" lw 1.5 pt 7 ps 0.9
set linetype 2 lc rgb "#c0392b" lw 1.5 pt 5 ps 0.9
set linetype 3 lc rgb "#2e8b57" lw 1.5 pt 9 ps 1.1
}

# FREQUENCY AGAINST VDD
set data {}
set plots {}
set index 0
foreach corner $corners {
    set path [file join $spec supply $corner command.log]
    set f [figures_of $path {code f162_mhz f180_mhz f198_mhz}]
    append data "\$supply_$corner << EOD\n"
    foreach vdd {1.62 1.80 1.98} key {f162_mhz f180_mhz f198_mhz} {
        append data "$vdd [dict get $f $key]\n"
    }
    append data "EOD\n"
    incr index
    set label "[dict get $corner_temp $corner], code [expr {int([dict get $f code])}]"
    lappend plots "\$supply_$corner using 1:2 with linespoints lt $index title \"$label\""
}
plot supply_f [string cat $style $data {
set title "CLK frequency against VDD at the 27 C code, corner temperature (supply bench)\n} \
    "$run_name" {"
set xlabel "VDD (V)"
set ylabel "f (MHz)"
set xrange [1.6:2.0]
set xtics 1.62,0.18,1.98
set format y "%.3f"
plot } [join $plots ", "] \n]

# FREQUENCY AGAINST TEMPERATURE
set data {}
set plots {}
set index 0
foreach corner $corners {
    set path [file join $spec temp $corner command.log]
    set f [figures_of $path {code f_m40_mhz f_27_mhz f_85_mhz f_125_mhz}]
    append data "\$temp_$corner << EOD\n"
    foreach temp {-40 27 85 125} key {f_m40_mhz f_27_mhz f_85_mhz f_125_mhz} {
        append data "$temp [dict get $f $key]\n"
    }
    append data "EOD\n"
    incr index
    set label "[dict get $corner_vdd $corner], code [expr {int([dict get $f code])}]"
    lappend plots "\$temp_$corner using 1:2 with linespoints lt $index title \"$label\""
}
plot temp_f [string cat $style $data {
set title "CLK frequency against temperature at the 27 C code (temp bench)\n} \
    "$run_name" {"
set xlabel "temperature (C)"
set ylabel "f (MHz)"
set xrange [-50:135]
set xtics (-40, 0, 27, 85, 125)
set format y "%.3f"
plot } [join $plots ", "] \n]

# TRIM CURVE
# The model's last pass (model_4) holds the sweep that picked the code; its f at that code
# and its lowest and highest over f(32) must match what the trim bench printed, or the file
# read here is not the sweep behind the rows.
set data {}
set plots {}
set index 0
foreach corner $corners {
    set folder [file join $spec trim ${corner}_temp_27]
    set printed [figures_of [file join $folder command.log] \
        {model_code f_model_mhz lo_ratio hi_ratio code f_mhz}]
    set sweep_file [file join $folder model_4.log]
    set text [slurp $sweep_file]
    set sweep {}
    foreach {- code value} [regexp -all -inline -line {^f_mhz\s+(\d+)\s+(\S+)\s*$} $text] {
        if {$code != [llength $sweep] || ![string is double -strict $value]} {
            fail "$sweep_file: code $code out of order or no number"
        }
        lappend sweep $value
    }
    if {[llength $sweep] != 64} {
        fail "$sweep_file holds [llength $sweep] codes, not 64"
    }
    set model_code [expr {int([dict get $printed model_code])}]
    set f32 [lindex $sweep 32]
    set checks [list \
        f_model_mhz [lindex $sweep $model_code] 5e-5 \
        lo_ratio [expr {[tcl::mathfunc::min {*}$sweep] / $f32}] 5e-5 \
        hi_ratio [expr {[tcl::mathfunc::max {*}$sweep] / $f32}] 5e-5]
    foreach {name value tolerance} $checks {
        if {abs($value - [dict get $printed $name]) > $tolerance} {
            fail "$sweep_file gives $name [format %.5f $value], the trim bench printed [dict get $printed $name]"
        }
    }
    append data "\$model_$corner << EOD\n"
    set code 0
    foreach value $sweep {
        append data "$code $value\n"
        incr code
    }
    append data "EOD\n\$tran_$corner << EOD\n[expr {int([dict get $printed code])}] [dict get $printed f_mhz]\nEOD\n"
    incr index
    lappend plots "\$model_$corner using 1:2 with lines lt $index title \"$corner, model\"" \
        "\$tran_$corner using 1:2 with points lt $index pt [lindex {7 5 9} [expr {$index - 1}]] ps 1.4 title \"$corner, transistors at code [expr {int([dict get $printed code])}]\""
}
plot trim_f [string cat $style $data {
set title "CLK frequency over the 64 TRIM codes at 27 C (trim bench)\n} \
    "$run_name" {"
set key top right box opaque
set xlabel "TRIM code"
set ylabel "f (MHz)"
set xrange [0:63]
set xtics 0,8,63
set mxtics 8
set arrow from 0,4.0 to 63,4.0 nohead lc rgb "#808080" dt 2
plot } [join $plots ", "] \n]

# WAVEFORMS AT TT
# Three stacked panels of one transient, time in us.
proc waveform {name path signals labels what} {
    global style run_name
    set column [columns_of $path $signals]
    set stop [expr {[last_time $path] * 1e6}]
    set script [string cat $style "set multiplot layout [llength $signals],1 title \"$what\\n$run_name\"\n" \
        "set xrange \[0:$stop\]\nset lmargin 11\nset rmargin 3\nset tmargin 0.5\nset bmargin 0.5\n" \
        "set yrange \[-0.2:2.1\]\nset ytics 0,0.9,1.8\nset format x \"\"\nunset xlabel\nunset key\n"]
    set count 0
    foreach signal $signals label $labels {
        incr count
        if {$count == [llength $signals]} {
            append script "set format x \"%g\"\nset xlabel \"time (us)\"\nset bmargin 3\n"
        }
        append script "set ylabel \"$label (V)\"\n" \
            "plot \"$path\" using (\$1*1e6):[dict get $column $signal] with lines lt $count notitle\n"
    }
    append script "unset multiplot\n"
    plot $name $script
}

waveform wake_tt [file join $spec wake tt wake.txt] {en ready clk} {EN READY CLK} \
    "Wake-up from power-down and shutdown at tt (wake bench)"
waveform recover_tt [file join $spec recover tt recover.txt] {vdd ready clk} {VDD READY CLK} \
    "Recovery after a 1 us dip of VDD to 0.8 V at tt (recover bench)"

# CLK AND THE CAPACITORS AT TT
set osc_wave [file join $spec osc tt osc.txt]
columns_of $osc_wave {clk xdut.xcore.c1 xdut.xcore.c2}
plot osc_tt "" $osc_wave

draw_all
