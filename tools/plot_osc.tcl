#!/usr/bin/env tclsh
# CLK and the two capacitor ramps from the osc bench's waveform file, as a small PNG.
# usage: tclsh tools/plot_osc.tcl WAVE.txt OUT.png

lassign $argv wave png
if {$png eq "" || ![file readable $wave]} {
    puts stderr "error: usage: tclsh tools/plot_osc.tcl WAVE.txt OUT.png (readable wave file)"
    exit 1
}
set channel [open $wave]
set header [gets $channel]
set first [gets $channel]
close $channel
set names [regexp -all -inline {\S+} $header]
foreach wanted {v(clk) v(xdut.xcore.c1) v(xdut.xcore.c2)} key {clk c1 c2} {
    set index [lsearch -exact $names $wanted]
    if {$index < 0} {
        puts stderr "error: no column $wanted in $wave"
        exit 1
    }
    set column($key) [expr {$index + 1}]
}

# Two periods, taken 1 us before the end of the run.
set stop [exec tail -n 1 $wave]
set stop [expr {[lindex $stop 0] * 1e6}]
set from [expr {$stop - 1.0}]
set to [expr {$from + 0.52}]

set script [string map [list @PNG@ $png @WAVE@ $wave @FROM@ $from @TO@ $to \
    @CLK@ $column(clk) @C1@ $column(c1) @C2@ $column(c2)] {
set terminal pngcairo size 720,420 font "sans,10"
set output "@PNG@"
set multiplot layout 2,1
set xrange [@FROM@:@TO@]
set lmargin 10
set ylabel "CLK (V)"
set format x ""
plot "@WAVE@" using ($1*1e6):@CLK@ with lines lw 1.5 notitle
set ylabel "capacitors (V)"
set xlabel "time (us)"
set format x "%g"
plot "@WAVE@" using ($1*1e6):@C1@ with lines lw 1.5 title "c1", \
     "@WAVE@" using ($1*1e6):@C2@ with lines lw 1.5 title "c2"
unset multiplot
}]
if {[catch {exec gnuplot << $script} message]} {
    puts stderr "error: gnuplot: $message"
    exit 1
}
puts "wrote $png"
