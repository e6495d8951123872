# mr_cap: two timing capacitors of four MIM units each, ABBA over BAAB, with a ring of dummies
source [file join [file dirname [info script]] draw.tcl]

set unit_w 18.3
set unit_l 18.3

# GRID
# Units abut on metal3, the shared VSS bottom plate. The row pitch leaves room for two
# metal4 lines between rows.
set pitch_x [expr {$unit_w + 1.86}]
set pitch_y [expr {$unit_l + 3.4}]
set rows {
    {D D D D D D}
    {D A B B A D}
    {D B A A B D}
    {D D D D D D}
}
set line_w 1.0

start_cell mr_cap

# UNITS
# Row 0 is at the top. Each unit's top plate is metal4 over the capm, and its bottom plate
# also comes up to a metal4 strip on its right side.
set count {A 0 B 0 D 0}
for {set row 0} {$row < 4} {incr row} {
    for {set col 0} {$col < 6} {incr col} {
        set kind [lindex $rows $row $col]
        set x [expr {$col * $pitch_x}]
        set y [expr {(3 - $row) * $pitch_y}]
        dict incr count $kind
        set name [string tolower $kind][dict get $count $kind]
        device x$name sky130_fd_pr__cap_mim_m3_1 $x $y w $unit_w l $unit_l
        set top_x1($row,$col) [expr {$x - $unit_w / 2 - 0.535}]
        set top_x2($row,$col) [expr {$x + $unit_w / 2 - 0.925}]
        set top_y1($row,$col) [expr {$y - $unit_l / 2 + 0.195}]
        set top_y2($row,$col) [expr {$y + $unit_l / 2 - 0.195}]
        if {$kind eq "D"} {
            rect m4 $top_x2($row,$col) $top_y1($row,$col) [expr {$x + $unit_w / 2 + 0.5}] $top_y2($row,$col)
        }
    }
}

# BOTTOM PLATE
# The rows are joined only in the dummy columns, so that no top plate line runs over metal3.
set left [expr {-$unit_w / 2 - 0.93}]
set right [expr {5 * $pitch_x + $unit_w / 2 + 0.93}]
set bottom [expr {-$unit_l / 2 - 0.2}]
set top [expr {3 * $pitch_y + $unit_l / 2 + 0.2}]
foreach x [list $left [expr {$right - 4.0}]] {
    rect m3 $x $bottom [expr {$x + 4.0}] $top
}

# TOP PLATE LINES
# Between rows 0 and 1: c1. Between rows 1 and 2: c2 above, c1 below. Between rows 2 and 3: c2.
proc gap_y {upper_row} {
    global pitch_y
    return [expr {(3 - $upper_row - 0.5) * $pitch_y}]
}
set y_c1_top [gap_y 0]
set y_c2_mid [expr {[gap_y 1] + 0.65}]
set y_c1_mid [expr {[gap_y 1] - 0.65}]
set y_c2_bottom [gap_y 2]
set x_c1 [expr {$left - 2.0}]
set x_c2 [expr {$right + 2.0}]
hwire m4 $y_c1_top $x_c1 [expr {4 * $pitch_x}] $line_w
hwire m4 $y_c1_mid $x_c1 [expr {3 * $pitch_x}] $line_w
hwire m4 $y_c2_mid [expr {2 * $pitch_x - 2.0}] $x_c2 $line_w
hwire m4 $y_c2_bottom [expr {1 * $pitch_x - 2.0}] $x_c2 $line_w
vwire m4 $x_c1 $y_c1_mid $y_c1_top $line_w
vwire m4 $x_c2 $y_c2_bottom $y_c2_mid $line_w

# STUBS
# Each active unit reaches its line from the nearer edge of its top plate.
for {set row 1} {$row <= 2} {incr row} {
    for {set col 1} {$col <= 4} {incr col} {
        set kind [lindex $rows $row $col]
        set x [expr {$col * $pitch_x - 2.0}]
        if {$row == 1 && $kind eq "A"} { set y_line $y_c1_top; set y_plate $top_y2($row,$col) }
        if {$row == 1 && $kind eq "B"} { set y_line $y_c2_mid; set y_plate $top_y1($row,$col) }
        if {$row == 2 && $kind eq "A"} { set y_line $y_c1_mid; set y_plate $top_y2($row,$col) }
        if {$row == 2 && $kind eq "B"} { set y_line $y_c2_bottom; set y_plate $top_y1($row,$col) }
        rect m4 [expr {$x - 0.5}] [expr {min($y_line, $y_plate)}] [expr {$x + 0.5}] [expr {max($y_line, $y_plate)}]
    }
}

# PINS
pin c1 m4 [expr {$x_c1 - 0.5}] [expr {$y_c1_mid - 0.5}] [expr {$x_c1 + 0.5}] [expr {$y_c1_mid + 0.5}]
pin c2 m4 [expr {$x_c2 - 0.5}] [expr {$y_c2_mid - 0.5}] [expr {$x_c2 + 0.5}] [expr {$y_c2_mid + 0.5}]
pin VSS m3 $left $bottom [expr {$left + 1.0}] [expr {$bottom + 1.0}]

finish mr_cap
