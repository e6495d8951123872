#!/usr/bin/env tclsh
# Post step of the paths bench: mean delays of side A's two firings, each step of the logic
# path behind them, and the capacitors' voltage when their discharge switch lets go.
set here [file dirname [info script]]
source [file join $here .. meas clock.tcl]
source [file join $here pulses.tcl]

set file [file join $::env(SIGNOFF_DIR) paths.txt]
set vdd $::env(SIGNOFF_VDD)
set names {xdut.cmp1 xdut.raw_clk xdut.xcore.c1 xdut.xcore.c2 xdut.xcore.ref1 xdut.xphase.k1
    xdut.xphase.ph1 xdut.xphase.done1 xdut.sb1 xdut.dis1 xdut.dis2}
lassign [::clockmeas::read_wave $file $names] times columns
foreach name $names column $columns {
    set wave($name) $column
}
set t_ready [after_ready $file $vdd]

# Crossings of a logic net at VDD/2, and of c1 through its reference
proc edges_of {name rising} {
    set supply [lrepeat [llength $::times] $::vdd]
    set out {}
    foreach {at up -} [::clockmeas::crossings $::times $::wave($name) $supply] {
        if {$up == $rising && $at > $::t_ready} { lappend out $at }
    }
    return $out
}
# c1 through its reference, split by the reference's level at the crossing (VL or VH)
set difference {}
foreach c $wave(xdut.xcore.c1) r $wave(xdut.xcore.ref1) { lappend difference [expr {$c - $r}] }
set cross_vl {}
set cross_vh {}
foreach {at up -} [::clockmeas::crossings $times $difference [lrepeat [llength $times] 0.0]] {
    if {!$up || $at <= $t_ready} continue
    set reference [lindex $wave(xdut.xcore.ref1) [lsearch -sorted -real -bisect $times $at]]
    if {$reference < 0.3} { lappend cross_vl $at } else { lappend cross_vh $at }
}

# First event of a list after a time
proc next_after {list time} {
    foreach at $list { if {$at > $time} { return $at } }
    return ""
}

set cmp_rises [edges_of xdut.cmp1 1]
set k_rises [edges_of xdut.xphase.k1 1]
set ph1_rises [edges_of xdut.xphase.ph1 1]
set sb1_falls [edges_of xdut.sb1 0]
set done_rises [edges_of xdut.xphase.done1 1]
set raw_rises [edges_of xdut.raw_clk 1]
set dis2_falls [edges_of xdut.dis2 0]
set dis1_falls [edges_of xdut.dis1 0]

# Each side-A half: first crossing (VL), its firing and leg B's release, second crossing (VH),
# its firing and the release of c2
foreach key {td1 buf1 flop1 gate1 tlog1 td2 buf2 flop2 latch2 release2 tlog2 vstart1 vstart2} { set sum($key) {} }
set count 0
# The last crossing before a firing counts, because the charge that a fresh capacitor takes at
# its release can carry it through VL and back.
proc last_before {list time} {
    set found ""
    foreach at $list { if {$at < $time} { set found $at } }
    return $found
}
set vl_firings {}
foreach at $cmp_rises {
    set reference [lindex $wave(xdut.xcore.ref1) [lsearch -sorted -real -bisect $times $at]]
    if {$reference < 0.3} { lappend vl_firings $at }
}
foreach f1 $vl_firings {
    set t_vl [last_before $cross_vl $f1]
    if {$t_vl eq ""} continue
    set t_vh [next_after $cross_vh $f1]
    if {$f1 eq "" || $t_vh eq ""} break
    set f2 [next_after $cmp_rises $t_vh]
    set k1 [next_after $k_rises $f1]
    set p1 [next_after $ph1_rises $k1]
    set s1 [next_after $sb1_falls $p1]
    set k2 [next_after $k_rises $f2]
    set d2 [next_after $done_rises $k2]
    set r2 [next_after $raw_rises $d2]
    set x2 [next_after $dis2_falls $r2]
    if {"" in [list $f2 $k1 $p1 $s1 $k2 $d2 $r2 $x2]} break
    lappend sum(td1) [expr {$f1 - $t_vl}]
    lappend sum(buf1) [expr {$k1 - $f1}]
    lappend sum(flop1) [expr {$p1 - $k1}]
    lappend sum(gate1) [expr {$s1 - $p1}]
    lappend sum(tlog1) [expr {$s1 - $f1}]
    lappend sum(td2) [expr {$f2 - $t_vh}]
    lappend sum(buf2) [expr {$k2 - $f2}]
    lappend sum(flop2) [expr {$d2 - $k2}]
    lappend sum(latch2) [expr {$r2 - $d2}]
    lappend sum(release2) [expr {$x2 - $r2}]
    lappend sum(tlog2) [expr {$x2 - $f2}]
    incr count
}
if {$count < 4} {
    puts stderr "error: only $count whole side-A halves after READY in $file"
    exit 1
}
foreach key {td1 buf1 flop1 gate1 tlog1 td2 buf2 flop2 latch2 release2 tlog2} {
    set total 0.0
    foreach value $sum($key) { set total [expr {$total + $value}] }
    puts [format "%s_ns = %.4f" $key [expr {1e9 * $total / [llength $sum($key)]}]]
}

# Start voltage of each capacitor, at its release
foreach cap {c1 c2} falls [list $dis1_falls $dis2_falls] {
    set values {}
    foreach at $falls {
        set index [lsearch -sorted -real -bisect $times $at]
        lappend values [lindex $wave(xdut.xcore.$cap) $index]
    }
    set total 0.0
    foreach value $values { set total [expr {$total + $value}] }
    puts [format "vstart_%s_mv = %.3f" $cap [expr {1000 * $total / [llength $values]}]]
}
puts "halves = $count"
