# mr_ladder: resistor string in a serpentine row, trim tree under its taps, two tap capacitors
source [file join [file dirname [info script]] draw.tcl]

set schematic [file join [file dirname [info script]] .. spice mr_ladder.spice]
set gap 0.4

# READ THE SCHEMATIC
# Sizes and nets come from the generated schematic, so a new sizing needs no edit here.
# The resistors are listed from VSS upwards, the upper node first.
set resistors {}
set fets {}
set caps {}
set handle [open $schematic]
foreach line [split [read $handle] "\n"] {
    if {[regexp {^(xr\S+)\s+(\S+)\s+(\S+)\s.*(sky130_fd_pr__res_\S+)\s+w=(\S+)\s+l=(\S+)} $line -> name upper lower model w l]} {
        lappend resistors [list $name $upper $lower $model $w $l]
    } elseif {[regexp {^xn(\d)_(\d+)([ab])\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+\S+\s+w=(\S+)\s+l=(\S+)} $line -> level pair side in gate out w l]} {
        lappend fets [list $level [expr {2 * $pair + ($side eq "b")}] $in $gate $out $w $l]
    } elseif {[regexp {^(xc\S+)\s+(\S+)\s+(\S+)\s+\S+\s+w=(\S+)\s+l=(\S+)} $line -> name plate bottom w l]} {
        lappend caps [list $name $plate $w $l]
    }
}
close $handle

start_cell mr_ladder

# RESISTOR ROW
# Bottoms aligned at y = 0. Column j runs from node j-1 to node j, and the serpentine joins
# odd nodes at the top and even nodes at the bottom.
set nodes {VSS}
set x 0
set previous_half 0
set column 0
foreach entry $resistors {
    lassign $entry name upper lower model w l
    if {$lower ne [lindex $nodes end]} { error "$name does not continue the string at [lindex $nodes end]" }
    lappend nodes $upper
    incr column
    if {[string match *generic* $model]} {
        set type sky130_fd_pr__res_generic_po
        set params [list w $w l $l]
        set head 1.08
        set end 2.925
    } else {
        set type sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]]
        set params [list l $l]
        set head 1.0
        set end 2.855
    }
    set half_w [expr {$w / 2.0}]
    set half_x [expr {$half_w + 0.775}]
    if {$column > 1} { set x [expr {$x + $previous_half + $gap + $half_x}] }
    set half_y [expr {$l / 2.0 + $end}]
    device $name $type $x $half_y {*}$params
    set column_x($column) $x
    set column_half($column) $half_x
    set term_half($column) [expr {min($half_w, 0.45)}]
    set y_low($column) [expr {$half_y - $l / 2.0 - $head}]
    set y_high($column) [expr {$half_y + $l / 2.0 + $head}]
    set previous_half $half_x
}
set last $column

# JUNCTIONS
# Node j lies between columns j and j+1; the last node is brought out to the right.
for {set j 1} {$j <= $last} {incr j} {
    set net [lindex $nodes $j]
    if {$j == $last} {
        set node_x($net) [expr {$column_x($j) + $column_half($j) + 0.8}]
        set side [expr {$j % 2 ? "high" : "low"}]
        set y [expr {$side eq "high" ? $y_high($j) : $y_low($j)}]
        hwire m1 $y $column_x($j) $node_x($net) 0.4
        set node_y($net) $y
        continue
    }
    set next [expr {$j + 1}]
    set node_x($net) [expr {($column_x($j) + $column_half($j) + $column_x($next) - $column_half($next)) / 2.0}]
    if {$j % 2} {
        set y [expr {max($y_high($j), $y_high($next))}]
        vwire m1 $column_x($j) $y_high($j) $y [expr {2 * $term_half($j)}]
        vwire m1 $column_x($next) $y_high($next) $y [expr {2 * $term_half($next)}]
    } else {
        set y [expr {min($y_low($j), $y_low($next))}]
    }
    hwire m1 $y $column_x($j) $column_x($next) 0.4
    set node_y($net) $y
}

# TREE ROWS
# Level k sits under level k-1. Under each row: its VSS line on the guard rings, the two gate
# lines, then the track that joins each pair of outputs.
set levels [expr {1 + [lindex [lsort -integer [lmap fet $fets {lindex $fet 0}]] end]}]
foreach fet $fets { set width([lindex $fet 0]) [lindex $fet 5] }
set y_top -1.0
for {set k 0} {$k < $levels} {incr k} {
    set y_row($k) [expr {$y_top - $width($k) / 2.0 - 0.995}]
    set y_vss($k) [expr {$y_row($k) - $width($k) / 2.0 - 0.785}]
    set y_gate($k,a) [expr {$y_vss($k) - 0.9}]
    set y_gate($k,b) [expr {$y_vss($k) - 1.7}]
    set y_track($k) [expr {$y_vss($k) - 2.5}]
    set y_top [expr {$y_track($k) - 0.9}]
}

# vh runs under a VSS line of its own, away from the last gate lines.
set last_level [expr {$levels - 1}]
set y_shield [expr {$y_track($last_level)}]
set y_track($last_level) [expr {$y_shield - 0.8}]

# Each device's input is on its left strip, high up; its output on its right strip, low down.
set x_min 1e9
set x_max -1e9
foreach fet [lsort -integer -index 0 $fets] {
    lassign $fet k index in gate out w l
    if {$k == 0} {
        set x [expr {$node_x($in) + 0.22}]
    } else {
        set x [expr {($fet_x([expr {$k - 1}],[expr {2 * $index}]) + $fet_x([expr {$k - 1}],[expr {2 * $index + 1}])) / 2.0}]
    }
    set fet_x($k,$index) $x
    set x_min [expr {min($x_min, $x)}]
    set x_max [expr {max($x_max, $x)}]
    device xn${k}_$index sky130_fd_pr__nfet_01v8 $x $y_row($k) w $w l $l nf 1

    set y_in [expr {$y_row($k) + $w / 2.0 - 0.5}]
    set y_out [expr {$y_row($k) - $w / 2.0 + 0.5}]
    set x_in [expr {$x - 0.22}]
    set x_out [expr {$x + 0.22}]
    via1 $x_in $y_in
    via2 $x_in $y_in
    if {$k == 0} {
        via1 $x_in $node_y($in)
        via2 $x_in $node_y($in)
        vwire m3 $x_in $node_y($in) $y_in
    } else {
        vwire m3 $x_in $y_in $y_track([expr {$k - 1}])
        via2 $x_in $y_track([expr {$k - 1}])
    }
    via1 $x_out $y_out
    via2 $x_out $y_out
    vwire m3 $x_out $y_out $y_track($k)
    via2 $x_out $y_track($k)
    lappend track($out) $x_in $x_out
    if {$k > 0} { lappend track($in) $x_in }
    set track_level($out) $k

    # gate down to its line, the top pad extended to its minimum area
    set side [expr {[string match trim_b* $gate] ? "a" : "b"}]
    set y_pad [expr {$y_row($k) - $w / 2.0 - 0.275}]
    vwire m1 $x [expr {$y_pad - 0.06}] $y_gate($k,$side) 0.29
    via1 $x $y_gate($k,$side)
    set gate_net($k,$side) $gate
    rect m1 [expr {$x - 0.145}] [expr {$y_row($k) + $w / 2.0 + 0.16}] [expr {$x + 0.145}] [expr {$y_row($k) + $w / 2.0 + 0.46}]

    # guard ring to VSS
    ring_tie [expr {$x - 0.6}] $y_vss($k)
    via1 [expr {$x - 0.6}] $y_vss($k)
}

# TRACKS AND LINES
foreach net [array names track] {
    set xs [lsort -real $track($net)]
    hwire m2 $y_track($track_level($net)) [lindex $xs 0] [lindex $xs end] 0.4
}
set x_line_start [expr {$x_min - 1.6}]
set x_line_end [expr {$x_max + 2.0}]
set x_vss_join [expr {$x_min - 2.4}]
for {set k 0} {$k < $levels} {incr k} {
    hwire m2 $y_vss($k) $x_vss_join $x_line_end 0.4
    via2 $x_vss_join $y_vss($k)
    foreach side {a b} {
        hwire m2 $y_gate($k,$side) $x_line_start $x_line_end 0.4
        set net $gate_net($k,$side)
        pin $net m2 $x_line_end [expr {$y_gate($k,$side) - 0.2}] [expr {$x_line_end + 0.6}] [expr {$y_gate($k,$side) + 0.2}]
    }
}
hwire m2 $y_shield $x_vss_join $x_line_end 0.4
via2 $x_vss_join $y_shield
vwire m3 $x_vss_join $y_vss(0) $y_shield

# String foot on VSS
set y_foot $y_vss(0)
vwire m1 $column_x(1) $y_low(1) $y_foot [expr {2 * $term_half(1)}]
via1 $column_x(1) $y_foot
hwire m2 $y_foot $column_x(1) $x_vss_join 0.4

# TAP CAPACITORS
# Under the left part of the string: vh's on the far left, vl's under the vl node.
foreach entry $caps {
    lassign $entry name plate w l
    set cap_w($plate) $w
    set cap_l($plate) $l
}
set y_cap [expr {$y_foot - 2.5 - $cap_l(vl) / 2.0 - 0.2}]
set x_cap(vl) $node_x(vl)
set x_cap(vh) [expr {$x_cap(vl) - $cap_w(vl) / 2.0 - $cap_w(vh) / 2.0 - 4.0}]
foreach entry $caps {
    lassign $entry name plate w l
    device $name sky130_fd_pr__cap_mim_m3_1 $x_cap($plate) $y_cap w $w l $l
    set plate_top($plate) [expr {$y_cap + $l / 2.0 - 0.195}]
    set plate_bottom($plate) [expr {$y_cap - $l / 2.0 + 0.195}]
    # bottom plate up to the VSS line
    set x_foot [expr {$x_cap($plate) - $w / 2.0}]
    rect m3 [expr {$x_foot - 0.9}] [expr {$y_cap + $l / 2.0}] [expr {$x_foot + 0.1}] [expr {$y_foot + 0.2}]
    via2 [expr {$x_foot - 0.4}] $y_foot
}
hwire m2 $y_foot [expr {$x_cap(vh) - $cap_w(vh) / 2.0 - 1.3}] $column_x(1) 0.4

# vl: from its node down to its capacitor on metal4
via1 $node_x(vl) $node_y(vl)
via2 $node_x(vl) $node_y(vl)
via3 $node_x(vl) $node_y(vl)
rect m3 [expr {$node_x(vl) - 0.25}] [expr {$node_y(vl) - 0.25}] [expr {$node_x(vl) + 0.25}] [expr {$node_y(vl) + 0.25}]
vwire m4 $node_x(vl) $node_y(vl) $plate_top(vl) 0.6

# vh: its track runs left under the capacitors and comes up on metal4
set y_vh $y_track([expr {$levels - 1}])
set x_vh $x_cap(vh)
hwire m2 $y_vh $x_vh [lindex [lsort -real $track(vh)] 0] 0.4
via2 $x_vh $y_vh
via3 $x_vh $y_vh
rect m3 [expr {$x_vh - 0.25}] [expr {$y_vh - 0.25}] [expr {$x_vh + 0.25}] [expr {$y_vh + 0.25}]
vwire m4 $x_vh $y_vh $plate_bottom(vh) 0.6
pin vh m4 [expr {$x_vh - 0.3}] [expr {$y_vh - 0.3}] [expr {$x_vh + 0.3}] [expr {$y_vh + 0.3}]

# vl also comes out at the bottom edge, from its capacitor's plate
set y_vl_pin [expr {$y_vh - 1.0}]
vwire m4 $x_cap(vl) $plate_bottom(vl) $y_vl_pin 0.6
pin vl m4 [expr {$x_cap(vl) - 0.3}] [expr {$y_vl_pin - 0.3}] [expr {$x_cap(vl) + 0.3}] [expr {$y_vl_pin + 0.3}]

# PINS
set top_net [lindex $nodes end]
pin $top_net m1 [expr {$node_x($top_net) - 0.2}] [expr {$node_y($top_net) - 0.2}] [expr {$node_x($top_net) + 0.2}] [expr {$node_y($top_net) + 0.2}]
pin VSS m2 [expr {$x_vss_join - 0.3}] [expr {$y_foot - 0.2}] [expr {$x_vss_join + 0.3}] [expr {$y_foot + 0.2}]
pin VDD m2 [expr {$x_line_end + 2.0}] [expr {$y_vss(0) - 0.2}] [expr {$x_line_end + 2.6}] [expr {$y_vss(0) + 0.2}]

finish mr_ladder
