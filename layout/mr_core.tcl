# mr_core: the six blocks in one row over a routing channel

# BLOCKS
# The block scripts share the global namespace, so each one's variables are cleared after it.
set here [file dirname [info script]]
set magic_globals [info globals]
foreach block {mr_cap mr_mirror mr_refcomp mr_cmp mr_switch mr_ladder} {
    source [file join $here $block.tcl]
    foreach name [info globals] {
        if {$name ni $magic_globals && $name ni {here block magic_globals}} { unset $name }
    }
}

# ROW
# block, instance, gap to its left, then pins: name net side (left, right or down)
set row {
    {mr_ladder xladder 0 {
        top top right trim0 trim0 right trim_b0 trim_b0 right trim1 trim1 right trim_b1 trim_b1 right
        trim2 trim2 right trim_b2 trim_b2 right trim3 trim3 right trim_b3 trim_b3 right
        trim4 trim4 right trim_b4 trim_b4 right trim5 trim5 right trim_b5 trim_b5 right
        vl vl down vh vh down VSS VSS down}}
    {mr_mirror xmirror 22 {
        VDD VDD left vbp vbp left ladder_in top left leg_a leg_a left
        leg_b leg_b left vbpc vbpc left}}
    {mr_refcomp xrefcomp 14 {VDD VDD left vbp vbp left VSS VSS left vh vh right vl vl right}}
    {mr_switch xswitch 16 {
        dis1 dis1 left dis2 dis2 left sa1 sa1 left sa2 sa2 left sb1 sb1 left sb2 sb2 left sbd sbd left
        r1l r1l left r1h r1h left r2l r2l left r2h r2h left VSS VSS left
        c1 c1 right c2 c2 right leg_a leg_a right leg_b leg_b right vl vl right vh vh right
        ref1 ref1 right ref2 ref2 right}}
    {mr_cap xcap 10 {c1 c1 down c2 c2 down VSS VSS down}}
    {mr_cmp xcmp1 8 {VDD VDD left VSS VSS left vbp_t vbp_t left inp c1 left inn ref1 left out cmp1 right}}
    {mr_cmp xcmp2 8 {VDD VDD left VSS VSS left vbp_t vbp_t left inp c2 left inn ref2 left out cmp2 right}}
}

# CHANNEL
# Every block pin is carried sideways out of its block and down on metal3 to its net's metal4
# track, so a drop meets no track but its own. Capacitor, reference and leg tracks come first,
# with c1 and c2 apart, then a VSS track that shields them from the bias, supply and logic.
set tracks {c1 ref1 vl top leg_a leg_b vh ref2 c2 VSS vbp vbpc vbp_t VDD
    dis1 dis2 sa1 sa2 sb1 sb2 sbd r1l r1h r2l r2h
    trim5 trim4 trim3 trim2 trim1 trim0 trim_b5 trim_b4 trim_b3 trim_b2 trim_b1 trim_b0 cmp1 cmp2}
set ports {VDD VSS vbp vbpc vbp_t trim5 trim4 trim3 trim2 trim1 trim0 trim_b5 trim_b4 trim_b3
    trim_b2 trim_b1 trim_b0 dis1 dis2 sa1 sa2 sb1 sb2 sbd r1l r1h r2l r2h cmp1 cmp2 top}
set track_pitch 0.9
set index 0
foreach net $tracks {
    set y_track($net) [expr {-3.0 - $track_pitch * $index}]
    incr index
}
set stagger 0.8

# Bounds and pin places of each block, in its own frame
proc block_info {cell labels} {
    load $cell
    select top cell
    set bounds [select bbox]
    set places {}
    foreach label $labels {
        findlabel $label
        lassign [box values] x1 y1 x2 y2
        lappend places $label [list [expr {($x1 + $x2) / 400.0}] [expr {($y1 + $y2) / 400.0}]]
    }
    return [list [lmap value $bounds {expr {$value / 200.0}}] $places]
}

foreach entry $row {
    lassign $entry cell instance gap pins
    set info($instance) [block_info $cell [lsort -unique [lmap {pin net side} $pins {set pin}]]]
}

start_cell mr_core

# PLACEMENT
set x 0
foreach entry $row {
    lassign $entry cell instance gap pins
    lassign [lindex $info($instance) 0] bx1 by1 bx2 by2
    set x [expr {$x + $gap}]
    set dx($instance) [expr {$x - $bx1}]
    set dy($instance) [expr {-$by1}]
    box values [um $dx($instance)]i [um $dy($instance)]i [um $dx($instance)]i [um $dy($instance)]i
    getcell $cell child 0 0
    identify $instance
    select clear
    set left_edge($instance) $x
    set x [expr {$x + $bx2 - $bx1}]
    set right_edge($instance) $x
}

# PIN DROPS
foreach entry $row {
    lassign $entry cell instance gap pins
    set places [lindex $info($instance) 1]
    set count(left) 0
    set count(right) 0
    foreach {pin net side} $pins {
        lassign [dict get $places $pin] px py
        set px [expr {$px + $dx($instance)}]
        set py [expr {$py + $dy($instance)}]
        set layer m2
        set layers {mr_ladder {top m1 vl m4 vh m4} mr_cap {c1 m4 c2 m4 VSS m3}}
        if {[dict exists $layers $cell $pin]} { set layer [dict get $layers $cell $pin] }
        if {$side eq "left"} {
            set x_drop [expr {$left_edge($instance) - 1.0 - $stagger * $count(left)}]
            incr count(left)
        } elseif {$side eq "right"} {
            set x_drop [expr {$right_edge($instance) + 1.0 + $stagger * $count(right)}]
            incr count(right)
        } else {
            set x_drop $px
        }
        if {$side ne "down"} {
            hwire $layer $py $px $x_drop 0.4
        }
        switch $layer {
            m1 { via1 $x_drop $py; via2 $x_drop $py }
            m2 { via2 $x_drop $py }
            m4 { via3 $x_drop $py; rect m3 [expr {$x_drop - 0.25}] [expr {$py - 0.25}] [expr {$x_drop + 0.25}] [expr {$py + 0.25}] }
        }
        vwire m3 $x_drop $py $y_track($net)
        via3 $x_drop $y_track($net)
        lappend drops($net) $x_drop
    }
}

# TRACKS
# Each track runs only between its own drops, and is labelled at its left end.
foreach net $tracks {
    set xs [lsort -real $drops($net)]
    set x_label [expr {[lindex $xs 0] - 1.0}]
    hwire m4 $y_track($net) $x_label [lindex $xs end] 0.4
    if {$net in $ports} {
        pin $net m4 [expr {$x_label - 0.2}] [expr {$y_track($net) - 0.2}] [expr {$x_label + 0.2}] [expr {$y_track($net) + 0.2}]
    } else {
        net_label $net m4 $x_label $y_track($net)
    }
}

finish mr_core
quit -noprompt
