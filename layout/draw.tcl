# Plain drawing helpers shared by the block scripts, in um

proc um {value} { return [expr {round($value * 200.0)}] }

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1]i [um $y1]i [um $x2]i [um $y2]i
    paint $layer
}

# Generated devices are drawn centred on their origin, so the origin goes to (x, y).
proc device {name type x y args} {
    box values 0 0 0 0
    magic::gencell sky130::$type $name {*}$args
    select clear
    select cell $name
    set bounds [select bbox]
    set width [expr {[lindex $bounds 2] - [lindex $bounds 0]}]
    set height [expr {[lindex $bounds 3] - [lindex $bounds 1]}]
    move to [expr {[um $x] - $width / 2}]i [expr {[um $y] - $height / 2}]i
    select clear
    return [instance list celldef $name]
}

# DEVICE GEOMETRY
# Strip k of a generated fet with nf fingers, and its gate pad's height over the centre
proc strip_x {x l nf k} { return [expr {$x + ($k - $nf / 2.0) * ($l + 0.29)}] }
proc pad_y {w} { return [expr {$w / 2.0 + 0.275}] }

# CONTACTS
# A guard ring's local interconnect is exactly one contact wide, so it gets no pad of its own.
proc ring_tie {x y} {
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# Each pad is wide enough for the cut's enclosure on both of its layers.
proc via1 {x y} {
    rect m1 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect m2 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.21}] [expr {$y - 0.21}] [expr {$x + 0.21}] [expr {$y + 0.21}]
    rect m4 [expr {$x - 0.21}] [expr {$y - 0.21}] [expr {$x + 0.21}] [expr {$y + 0.21}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Small pads fit the two strips of a minimum-length device.
proc strip_via {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# WIRES
# Horizontal and vertical runs of width w centred on the line
proc hwire {layer y x1 x2 {w 0.3}} {
    rect $layer [expr {min($x1, $x2) - $w / 2}] [expr {$y - $w / 2}] [expr {max($x1, $x2) + $w / 2}] [expr {$y + $w / 2}]
}

proc vwire {layer x y1 y2 {w 0.3}} {
    rect $layer [expr {$x - $w / 2}] [expr {min($y1, $y2) - $w / 2}] [expr {$x + $w / 2}] [expr {max($y1, $y2) + $w / 2}]
}

# PINS
# A label on the metal, made a port, for the level above and for LVS
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values [um $x1]i [um $y1]i [um $x2]i [um $y2]i
    label $name FreeSans 0.2um 0 0 0 c $layer
    port make
}

proc net_label {name layer x y} {
    box values [um $x]i [um $y]i [um $x]i [um $y]i
    label $name FreeSans 0.2um 0 0 0 c $layer
}

proc start_cell {cell} {
    drc off
    cellname create $cell
    load $cell -silent
}

proc finish {cell} {
    select top cell
    drc check
    drc catchup
    set count [drc listall count total]
    puts "DRC $cell: $count"
    foreach {why boxes} [drc listall why] { puts "  $why: [llength $boxes] [lrange $boxes 0 5]" }
    writeall force
    gds write $cell.gds
}
