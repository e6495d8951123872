# mr_switch: discharge, steering and reference switches in one row of nfets
source [file join [file dirname [info script]] draw.tcl]

set l_switch 0.15
set w_switch 1.0
set w_dis 3.0
set w_ref 0.5
set w_row [expr {max($w_switch, $w_dis)}]

# DEVICES
# name, width, left terminal, gate, right terminal. The gate lines run below the row and
# the capacitor, leg and reference lines above it, with VSS between the gates and the row.
set devices [list \
    [list dis1 $w_dis c1 dis1 VSS] \
    [list sa1 $w_switch leg_a sa1 c1] \
    [list sb1 $w_switch leg_b sb1 c1] \
    [list sbd $w_switch leg_b sbd VSS] \
    [list sb2 $w_switch leg_b sb2 c2] \
    [list sa2 $w_switch leg_a sa2 c2] \
    [list dis2 $w_dis c2 dis2 VSS] \
    [list r1l $w_ref vl r1l ref1] \
    [list r1h $w_ref vh r1h ref1] \
    [list r2l $w_ref vl r2l ref2] \
    [list r2h $w_ref vh r2h ref2]]
set analog_nets {c1 c2 leg_a leg_b vl vh ref1 ref2}
set drive_nets {dis1 dis2 sa1 sa2 sb1 sb2 sbd r1l r1h r2l r2h}

set pitch_x 2.6
set sd [expr {$l_switch / 2 + 0.145}]
set y_vss [expr {-$w_row / 2 - 0.785}]
set y_first_drive [expr {$y_vss - 1.0}]
set y_low_jog [expr {$w_row / 2 + 1.5}]
set y_high_jog [expr {$y_low_jog + 0.8}]
set y_first_analog [expr {$y_high_jog + 1.0}]
set index 0
foreach net $drive_nets {
    set y_bus($net) [expr {$y_first_drive - 0.7 * $index}]
    incr index
}
set index 0
foreach net $analog_nets {
    set y_bus($net) [expr {$y_first_analog + 0.8 * $index}]
    incr index
}

# Up from a strip on metal2, across to x_drop, and up on metal3 to the net's line
proc to_line {x_strip x_drop y_jog net} {
    global y_bus
    strip_via $x_strip 0
    vwire m2 $x_strip 0 $y_jog 0.26
    hwire m2 $y_jog $x_strip $x_drop 0.26
    via2 $x_drop $y_jog
    vwire m3 $x_drop $y_jog $y_bus($net)
    via2 $x_drop $y_bus($net)
}

start_cell mr_switch

set column 0
foreach entry $devices {
    lassign $entry name width left gate right
    set x [expr {$column * $pitch_x}]
    device x$name sky130_fd_pr__nfet_01v8 $x 0 w $width l $l_switch nf 1

    to_line [expr {$x - $sd}] [expr {$x - 0.7}] $y_low_jog $left
    if {$right eq "VSS"} {
        strip_via [expr {$x + $sd}] 0
        vwire m2 [expr {$x + $sd}] 0 $y_vss 0.26
    } else {
        to_line [expr {$x + $sd}] [expr {$x + 0.7}] $y_high_jog $right
    }

    # gate down to its drive line
    set y_pad [expr {-$width / 2.0 - 0.335}]
    vwire m1 $x $y_pad $y_bus($gate) 0.29
    via1 $x $y_bus($gate)
    rect m1 [expr {$x - 0.145}] [expr {$width / 2.0 + 0.16}] [expr {$x + 0.145}] [expr {$width / 2.0 + 0.46}]

    # guard ring to VSS
    set y_ring [expr {-$width / 2.0 - 0.785}]
    ring_tie [expr {$x - 0.6}] $y_ring
    via1 [expr {$x - 0.6}] $y_ring
    if {$y_ring != $y_vss} { vwire m2 [expr {$x - 0.6}] $y_ring $y_vss 0.34 }
    incr column
}

# LINES
set x_start -2.0
set x_end [expr {($column - 1) * $pitch_x + 2.0}]
hwire m2 $y_vss $x_start $x_end 0.5
foreach net [concat $drive_nets $analog_nets] { hwire m2 $y_bus($net) $x_start $x_end 0.4 }

# PINS
# Drive pins on the left end, analog pins on the right end.
foreach net $drive_nets {
    pin $net m2 [expr {$x_start - 0.6}] [expr {$y_bus($net) - 0.2}] $x_start [expr {$y_bus($net) + 0.2}]
}
foreach net $analog_nets {
    pin $net m2 $x_end [expr {$y_bus($net) - 0.2}] [expr {$x_end + 0.6}] [expr {$y_bus($net) + 0.2}]
}
pin VSS m2 [expr {$x_start - 0.6}] [expr {$y_vss - 0.25}] $x_start [expr {$y_vss + 0.25}]
pin VDD m2 [expr {$x_end + 1.0}] [expr {$y_first_drive + 0.7 - 0.25}] [expr {$x_end + 1.6}] [expr {$y_first_drive + 0.7 + 0.25}]

finish mr_switch
