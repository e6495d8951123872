# mr_refcomp: both four-device sources in one row over the sink's pair, with vh, the diode node and vl between
source [file join [file dirname [info script]] draw.tcl]

set p_w 0.86
set p_l 6
set p_count 4
set n_w 1.0
set n_l 8

# ROWS AND LINES
# Guard rings of neighbours sit side by side in one n-well, as in the mirror.
set gap 1.5
set p_half_x [expr {$p_l / 2.0 + 0.98}]
set n_half_x [expr {($n_l + 0.29) / 2.0 + 0.78}]
set p_half_y [expr {$p_w / 2.0 + 1.095}]
set n_half_y [expr {$n_w / 2.0 + 0.995}]
set y_p 0
set y_line(VDD) [expr {$p_half_y + 0.8}]
set y_line(vbp) [expr {$y_line(VDD) + 0.8}]
set y_line(vh) [expr {-$p_half_y - 0.8}]
set y_line(drain) [expr {$y_line(vh) - 0.8}]
set y_line(vl) [expr {$y_line(drain) - 0.8}]
set y_n [expr {$y_line(vl) - 0.8 - $n_half_y}]
set y_line(VSS) [expr {$y_n - $n_half_y - 0.8}]

start_cell mr_refcomp

# SOURCES
# Each stack runs left to right: the first source up to VDD, each drain over to the next
# source on metal2, and the last drain down to its line on metal3.
set column 0
foreach {stack drain} {sh vh sd drain} {
    for {set k 1} {$k <= $p_count} {incr k} {
        set x [expr {(2 * $column + 1) * $p_half_x}]
        device x$stack$k sky130_fd_pr__pfet_01v8 $x $y_p w $p_w l $p_l nf 1
        set x_source [strip_x $x $p_l 1 0]
        set x_drain [strip_x $x $p_l 1 1]
        strip_via $x_source 0
        strip_via $x_drain 0
        if {$k == 1} {
            vwire m2 $x_source 0 $y_line(VDD) 0.26
            ring_tie $x_source [expr {$p_w / 2.0 + 0.83}]
            via1 $x_source [expr {$p_w / 2.0 + 0.83}]
        } else {
            hwire m2 0 $x_previous $x_source 0.26
        }
        if {$k == $p_count} {
            via2 $x_drain 0
            vwire m3 $x_drain 0 $y_line($drain)
            via2 $x_drain $y_line($drain)
            set x_last($stack) $x_drain
        }
        set x_previous $x_drain
        vwire m1 $x [expr {[pad_y $p_w] + 0.06}] $y_line(vbp) 0.29
        via1 $x $y_line(vbp)
        incr column
    }
}

# SINK
# Drain on the left strip up to its line on metal3, source on the right strip down to VSS
set x_nd [expr {$n_half_x + 1.0}]
set x_ns [expr {$x_nd + 2 * $n_half_x + $gap}]
foreach {name x drain} [list nd $x_nd drain ns $x_ns vl] {
    device x$name sky130_fd_pr__nfet_01v8 $x $y_n w $n_w l $n_l nf 1
    set x_drain [strip_x $x $n_l 1 0]
    set x_source [strip_x $x $n_l 1 1]
    via1 $x_drain $y_n
    via2 $x_drain $y_n
    vwire m3 $x_drain $y_n $y_line($drain)
    via2 $x_drain $y_line($drain)
    via1 $x_source $y_n
    vwire m2 $x_source $y_n $y_line(VSS) 0.34
    vwire m1 $x [expr {$y_n + [pad_y $n_w] + 0.06}] $y_line(drain) 0.29
    via1 $x $y_line(drain)

    # guard ring to VSS
    set y_ring [expr {$y_n - $n_w / 2.0 - 0.785}]
    ring_tie [expr {$x - 0.6}] $y_ring
    via1 [expr {$x - 0.6}] $y_ring
    vwire m2 [expr {$x - 0.6}] $y_ring $y_line(VSS) 0.34
}

# WELL
set x_right [expr {2 * $column * $p_half_x}]
rect nwell 0 -$p_half_y $x_right $p_half_y

# LINES
set x_start -1.0
set x_end [expr {$x_right + 1.0}]
foreach net {VDD VSS} { hwire m2 $y_line($net) $x_start $x_end 0.5 }
foreach net {vbp vh vl} { hwire m2 $y_line($net) $x_start $x_end 0.4 }
hwire m2 $y_line(drain) [expr {[strip_x $x_nd $n_l 1 0] - 0.3}] [expr {$x_last(sd) + 0.3}] 0.4

# PINS
foreach net {VDD VSS} {
    pin $net m2 [expr {$x_start - 0.6}] [expr {$y_line($net) - 0.25}] $x_start [expr {$y_line($net) + 0.25}]
}
pin vbp m2 [expr {$x_start - 0.6}] [expr {$y_line(vbp) - 0.2}] $x_start [expr {$y_line(vbp) + 0.2}]
foreach net {vh vl} {
    pin $net m2 $x_end [expr {$y_line($net) - 0.2}] [expr {$x_end + 0.6}] [expr {$y_line($net) + 0.2}]
}

finish mr_refcomp
