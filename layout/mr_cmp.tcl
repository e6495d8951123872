# mr_cmp: PMOS row over NMOS row, with the internal nodes on lines between them
source [file join [file dirname [info script]] draw.tcl]

set tail_w 4.0          ;# per finger
set tail_nf 4
set tail_l 2
set pair_w 8.0
set pair_l 1
set load_w 4.0
set load_l 1
set load_model sky130_fd_pr__nfet_01v8_lvt
set gain_w 1.0
set gain_l 0.5
set gain_model sky130_fd_pr__nfet_01v8_lvt
set gload_w 4.0
set gload_l 2
set invp_w 1.0
set invn_w 0.5
set inv_l 0.15

# DEVICE GEOMETRY
# Finger k and the half extents of a device with nf fingers
proc finger_x {x l nf k} { return [expr {$x + ($k + 0.5 - $nf / 2.0) * ($l + 0.29)}] }
proc pfet_half {l nf} { return [expr {$nf * ($l + 0.29) / 2.0 + 0.835}] }
proc nfet_half {l nf} { return [expr {$nf * ($l + 0.29) / 2.0 + 0.78}] }

# A gate pad of a short device is under minimum area until it is extended outwards.
proc gate_wire {x y_pad direction y_to} {
    set start [expr {$y_pad + $direction * 0.06}]
    vwire m1 $x $start $y_to 0.29
}
proc pad_patch {x y_pad direction} {
    rect m1 [expr {$x - 0.145}] [expr {$y_pad - 0.115 * $direction}] [expr {$x + 0.145}] [expr {$y_pad + 0.185 * $direction}]
}

# ROWS AND LINES
set p_half_y [expr {$pair_w / 2.0 + 1.095}]
set n_half_y [expr {$load_w / 2.0 + 0.995}]
set y_p 0
set y_line(VDD) [expr {$p_half_y + 0.8}]
set y_line(vbp_t) [expr {$y_line(VDD) + 0.8}]
set y_line(inp) [expr {$y_line(vbp_t) + 0.8}]
set y_line(inn) [expr {$y_line(inp) + 0.8}]
set y_line(tail) [expr {-$p_half_y - 0.8}]
set y_line(d1) [expr {$y_line(tail) - 0.8}]
set y_line(o1) [expr {$y_line(d1) - 0.8}]
set y_line(o2) [expr {$y_line(o1) - 0.8}]
set y_line(out) [expr {$y_line(o2) - 0.8}]
set y_n [expr {$y_line(out) - 0.8 - $n_half_y}]
set y_line(VSS) [expr {$y_n - $n_half_y - 0.8}]

# PMOS PLACES
set gap 1.5
set x_tail [pfet_half $tail_l $tail_nf]
set x_cap [expr {2 * $x_tail + $gap + [pfet_half $pair_l 1]}]
set x_ref [expr {$x_cap + 2 * [pfet_half $pair_l 1] + $gap}]
set x_gload [expr {$x_ref + [pfet_half $pair_l 1] + $gap + [pfet_half $gload_l 1]}]
set x_inv [expr {$x_gload + [pfet_half $gload_l 1] + $gap + [pfet_half $inv_l 1]}]

start_cell mr_cmp

# TAIL
device xtail sky130_fd_pr__pfet_01v8 $x_tail $y_p w $tail_w l $tail_l nf $tail_nf
set strip_end [expr {$tail_w / 2.0 - 0.5}]
for {set k 0} {$k <= $tail_nf} {incr k} {
    set x [strip_x $x_tail $tail_l $tail_nf $k]
    if {$k % 2 == 0} {
        via1 $x $strip_end
        vwire m2 $x $strip_end $y_line(VDD) 0.34
    } else {
        via1 $x -$strip_end
        vwire m2 $x -$strip_end $y_line(tail) 0.34
    }
}
for {set k 0} {$k < $tail_nf} {incr k} {
    set x [finger_x $x_tail $tail_l $tail_nf $k]
    gate_wire $x [pad_y $tail_w] 1 $y_line(vbp_t)
    via1 $x $y_line(vbp_t)
}

# n-well tie on the tail's guard ring
set x [strip_x $x_tail $tail_l $tail_nf 0]
ring_tie $x [expr {$tail_w / 2.0 + 0.83}]
via1 $x [expr {$tail_w / 2.0 + 0.83}]

# INPUT PAIR
# Source on the left strip, drain on the right strip down to its node on metal3
set strip_end [expr {$pair_w / 2.0 - 0.5}]
foreach {name x gate drain} [list in_cap $x_cap inp d1 in_ref $x_ref inn o1] {
    device x$name sky130_fd_pr__pfet_01v8_lvt $x $y_p w $pair_w l $pair_l nf 1
    set x_source [strip_x $x $pair_l 1 0]
    set x_drain [strip_x $x $pair_l 1 1]
    via1 $x_source -$strip_end
    vwire m2 $x_source -$strip_end $y_line(tail) 0.34
    via1 $x_drain -$strip_end
    via2 $x_drain -$strip_end
    vwire m3 $x_drain -$strip_end $y_line($drain)
    via2 $x_drain $y_line($drain)
    gate_wire $x [pad_y $pair_w] 1 $y_line($gate)
    via1 $x $y_line($gate)
}

# GAIN STAGE LOAD
device xgload sky130_fd_pr__pfet_01v8 $x_gload $y_p w $gload_w l $gload_l nf 1
set strip_end [expr {$gload_w / 2.0 - 0.5}]
set x_source [strip_x $x_gload $gload_l 1 0]
set x_drain [strip_x $x_gload $gload_l 1 1]
via1 $x_source $strip_end
vwire m2 $x_source $strip_end $y_line(VDD) 0.34
via1 $x_drain -$strip_end
via2 $x_drain -$strip_end
vwire m3 $x_drain -$strip_end $y_line(o2)
via2 $x_drain $y_line(o2)
gate_wire $x_gload [pad_y $gload_w] 1 $y_line(vbp_t)
via1 $x_gload $y_line(vbp_t)

# INVERTER PFET
device xinv_p sky130_fd_pr__pfet_01v8 $x_inv $y_p w $invp_w l $inv_l nf 1
set x_source [strip_x $x_inv $inv_l 1 0]
set x_drain [strip_x $x_inv $inv_l 1 1]
strip_via $x_source 0
vwire m2 $x_source 0 $y_line(VDD) 0.26
set y_jog [expr {-$invp_w / 2.0 - 1.4}]
strip_via $x_drain 0
vwire m2 $x_drain 0 $y_jog 0.26
hwire m2 $y_jog $x_drain [expr {$x_inv + 0.7}] 0.26
via2 [expr {$x_inv + 0.7}] $y_jog
vwire m3 [expr {$x_inv + 0.7}] $y_jog $y_line(out)
via2 [expr {$x_inv + 0.7}] $y_line(out)
pad_patch $x_inv [pad_y $invp_w] 1
gate_wire $x_inv -[pad_y $invp_w] -1 $y_line(o2)
via1 $x_inv $y_line(o2)

# NMOS ROW
# Drain on the left strip up to its node on metal3, source on the right strip down to VSS
foreach {name model x w l gate drain} [list \
        load_d $load_model $x_cap $load_w $load_l d1 d1 \
        load_o $load_model $x_ref $load_w $load_l d1 o1 \
        gain $gain_model $x_gload $gain_w $gain_l o1 o2 \
        inv_n sky130_fd_pr__nfet_01v8 $x_inv $invn_w $inv_l o2 out] {
    device x$name $model $x $y_n w $w l $l nf 1
    set x_drain [strip_x $x $l 1 0]
    set x_source [strip_x $x $l 1 1]
    set strip_end [expr {max($w / 2.0 - 0.5, 0)}]
    if {$l < 0.5} {
        set y_jog [expr {$y_n + $w / 2.0 + 1.4}]
        strip_via $x_drain $y_n
        vwire m2 $x_drain $y_n $y_jog 0.26
        hwire m2 $y_jog $x_drain [expr {$x - 0.7}] 0.26
        via2 [expr {$x - 0.7}] $y_jog
        vwire m3 [expr {$x - 0.7}] $y_jog $y_line($drain)
        via2 [expr {$x - 0.7}] $y_line($drain)
        strip_via $x_source $y_n
        vwire m2 $x_source $y_n $y_line(VSS) 0.26
        pad_patch $x [expr {$y_n - [pad_y $w]}] -1
    } else {
        via1 $x_drain [expr {$y_n + $strip_end}]
        via2 $x_drain [expr {$y_n + $strip_end}]
        vwire m3 $x_drain [expr {$y_n + $strip_end}] $y_line($drain)
        via2 $x_drain $y_line($drain)
        via1 $x_source [expr {$y_n - $strip_end}]
        vwire m2 $x_source [expr {$y_n - $strip_end}] $y_line(VSS) 0.34
    }
    gate_wire $x [expr {$y_n + [pad_y $w]}] 1 $y_line($gate)
    via1 $x $y_line($gate)

    # guard ring to VSS
    set y_ring [expr {$y_n - $w / 2.0 - 0.785}]
    ring_tie [expr {$x - 0.6}] $y_ring
    via1 [expr {$x - 0.6}] $y_ring
    vwire m2 [expr {$x - 0.6}] $y_ring $y_line(VSS) 0.34
}

# WELL
set x_right [expr {$x_inv + [pfet_half $inv_l 1]}]
rect nwell 0 -$p_half_y $x_right $p_half_y

# LINES
set x_start -1.0
set x_end [expr {$x_right + 1.0}]
foreach net {VDD VSS} { hwire m2 $y_line($net) $x_start $x_end 0.5 }
foreach net {vbp_t inp inn} { hwire m2 $y_line($net) $x_start $x_end 0.4 }
hwire m2 $y_line(tail) [expr {$x_tail - 2.5}] [expr {$x_ref - 0.6}] 0.4
hwire m2 $y_line(d1) [expr {$x_cap - 1.0}] [expr {$x_ref + 0.3}] 0.4
hwire m2 $y_line(o1) [expr {$x_ref - 1.0}] [expr {$x_gload + 0.3}] 0.4
hwire m2 $y_line(o2) [expr {$x_gload - 0.3}] [expr {$x_inv + 0.3}] 0.4
hwire m2 $y_line(out) [expr {$x_inv - 0.9}] $x_end 0.4

# PINS
foreach net {VDD VSS} {
    pin $net m2 [expr {$x_start - 0.6}] [expr {$y_line($net) - 0.25}] $x_start [expr {$y_line($net) + 0.25}]
}
foreach net {vbp_t inp inn} {
    pin $net m2 [expr {$x_start - 0.6}] [expr {$y_line($net) - 0.2}] $x_start [expr {$y_line($net) + 0.2}]
}
pin out m2 $x_end [expr {$y_line(out) - 0.2}] [expr {$x_end + 0.6}] [expr {$y_line(out) + 0.2}]

finish mr_cmp
