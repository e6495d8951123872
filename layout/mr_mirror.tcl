# mr_mirror: cascoded PMOS mirror units in two rows, IL and both Ic legs interleaved
source [file join [file dirname [info script]] draw.tcl]

set main_w 8
set main_l 6
set cascode_w 4
set cascode_l 1

# PLACEMENT
# Mirror-symmetric about the centre, so every leg has its centroid there.
# D: dummy, L: IL leg (ladder), A and B: the two Ic legs.
set order {D A B L A B B A L B A D}
set gate_of {L vbp A vbp B vbp}
set out_of {L ladder_in A leg_a B leg_b}

# Guard rings of neighbours sit side by side in one n-well.
set main_half_x [expr {$main_l / 2.0 + 0.98}]
set half_main [expr {$main_w / 2.0 + 1.095}]
set half_cascode [expr {$cascode_w / 2.0 + 1.095}]
set pitch_x [expr {2 * $main_half_x}]
set y_main 0
set y_cascode [expr {-($half_main + $half_cascode + 1.0)}]
set main_sd [expr {$main_l / 2.0 + 0.145}]
set cascode_sd [expr {$cascode_l / 2.0 + 0.145}]
set pad_main [expr {$main_w / 2.0 + 0.275}]
set pad_cascode [expr {$cascode_w / 2.0 + 0.275}]
set strip_main [expr {$main_w / 2.0 - 0.5}]
set strip_cascode [expr {$cascode_w / 2.0 - 0.5}]

# BUSES
set y_vdd [expr {$y_main + $half_main + 0.8}]
set y_gate(vbp) [expr {$y_vdd + 1.0}]
set y_jog [expr {$y_main - $half_main - 0.5}]
set y_bus(ladder_in) [expr {$y_cascode - $half_cascode - 0.7}]
set y_bus(leg_a) [expr {$y_bus(ladder_in) - 0.8}]
set y_bus(leg_b) [expr {$y_bus(leg_a) - 0.8}]
set y_vbpc [expr {$y_bus(leg_b) - 0.8}]

start_cell mr_mirror

set count {A 0 B 0 L 0 D 0}
set column 0
foreach kind $order {
    set x [expr {$column * $pitch_x}]
    dict incr count $kind
    set index [dict get $count $kind]
    set name [string tolower $kind]$index
    device xm$name sky130_fd_pr__pfet_01v8 $x $y_main w $main_w l $main_l nf 1
    device xc$name sky130_fd_pr__pfet_01v8 $x $y_cascode w $cascode_w l $cascode_l nf 1

    # main source to VDD
    set x_source [expr {$x - $main_sd}]
    via1 $x_source [expr {$y_main + $strip_main}]
    vwire m2 $x_source [expr {$y_main + $strip_main}] $y_vdd 0.34

    if {$kind eq "D"} {
        # Dummies: every terminal on VDD, and the guard ring tied to VDD here.
        set x_drain [expr {$x + $main_sd}]
        via1 $x_drain [expr {$y_main + $strip_main}]
        vwire m2 $x_drain [expr {$y_main + $strip_main}] $y_vdd 0.34
        ring_tie $x_source [expr {$y_main + $half_main - 0.265}]
        via1 $x_source [expr {$y_main + $half_main - 0.265}]
        vwire m1 $x [expr {$y_main + $pad_main}] $y_vdd
        via1 $x $y_vdd
        set x_cs [expr {$x - $cascode_sd}]
        set x_cd [expr {$x + $cascode_sd}]
        via1 $x_cs [expr {$y_cascode - $strip_cascode}]
        via1 $x_cd [expr {$y_cascode - $strip_cascode}]
        hwire m2 [expr {$y_cascode - $strip_cascode}] $x_cs $x_cd 0.34
        via1 $x [expr {$y_cascode - $pad_cascode}]
        vwire m2 $x [expr {$y_cascode - $pad_cascode}] [expr {$y_cascode - $strip_cascode}] 0.34
        vwire m1 $x [expr {$y_cascode - $pad_cascode}] $y_vdd
        incr column
        continue
    }

    # main gate up to its bias line
    set gate [dict get $gate_of $kind]
    vwire m1 $x [expr {$y_main + $pad_main}] $y_gate($gate)
    via1 $x $y_gate($gate)

    # main drain down to the cascode source
    set x_drain [expr {$x + $main_sd}]
    set x_cs [expr {$x - $cascode_sd}]
    via1 $x_drain [expr {$y_main - $strip_main}]
    vwire m2 $x_drain [expr {$y_main - $strip_main}] $y_jog
    hwire m2 $y_jog $x_cs $x_drain
    vwire m2 $x_cs $y_jog [expr {$y_cascode + $strip_cascode}]
    via1 $x_cs [expr {$y_cascode + $strip_cascode}]

    # cascode gate down to vbpc
    vwire m1 $x [expr {$y_cascode - $pad_cascode}] $y_vbpc
    via1 $x $y_vbpc

    # cascode drain down to its leg on metal3
    set x_cd [expr {$x + $cascode_sd}]
    set y_out $y_bus([dict get $out_of $kind])
    via1 $x_cd [expr {$y_cascode - $strip_cascode}]
    via2 $x_cd [expr {$y_cascode - $strip_cascode}]
    vwire m3 $x_cd [expr {$y_cascode - $strip_cascode}] $y_out
    via2 $x_cd $y_out
    incr column
}

# WELL
set x_left [expr {-$main_half_x}]
set x_right [expr {($column - 1) * $pitch_x + $main_half_x}]
rect nwell $x_left [expr {$y_cascode - $half_cascode}] $x_right [expr {$y_main + $half_main}]

# BUS LINES
set x_start [expr {$x_left - 0.5}]
set x_end [expr {$x_right + 0.5}]
hwire m2 $y_vdd $x_start $x_end 0.5
hwire m2 $y_gate(vbp) $x_start $x_end 0.4
foreach net {ladder_in leg_a leg_b} { hwire m2 $y_bus($net) $x_start $x_end 0.4 }
hwire m2 $y_vbpc $x_start $x_end 0.4

# PINS
proc end_pin {name y} {
    global x_start
    pin $name m2 [expr {$x_start - 0.6}] [expr {$y - 0.2}] $x_start [expr {$y + 0.2}]
}
end_pin VDD $y_vdd
end_pin vbp $y_gate(vbp)
end_pin ladder_in $y_bus(ladder_in)
end_pin leg_a $y_bus(leg_a)
end_pin leg_b $y_bus(leg_b)
end_pin vbpc $y_vbpc
pin VSS m2 $x_start [expr {$y_vbpc - 1.2}] [expr {$x_start + 1.0}] [expr {$y_vbpc - 0.8}]

finish mr_mirror
