#!/usr/bin/env tclsh
# Types out spice/mr_ladder.spice: the tap table and the trim tree are regular, so they are
# generated here rather than written by hand. Run: tclsh spice/gen_ladder.tcl > spice/mr_ladder.spice

# KIT VALUES
# From libs.tech/combined/continuous: models_resistors.spice, parameters_res_{nom,high,low}.spice
# and sw_polycd of parameters_fet_{tt,ss,ff}.spice. Slow is ss with res high, fast is ff with
# res low. The fet corner's poly CD also narrows or widens every poly resistor.
array set kit {
    tt,polycd 0         tt,sheet 325.0     tt,head 1.0       tt,rp1 48.2
    slow,polycd 5.5e-9  slow,sheet 370.0   slow,head 1.125   slow,rp1 55.6
    fast,polycd -5.5e-9 fast,sheet 277.0   fast,head 0.875   fast,rp1 42.1
}

# res_high_po: one head of 345.83 ohm/sq that has no temperature term, and a body of the
# corner's sheet with tc1 = 514e-6, tc2 = 1.22e-6 about 30 C
proc high_po {w l corner temp} {
    global kit
    set polycd $kit($corner,polycd)
    set weff [expr {$w - 0.001 + 2e6 * $polycd - 0.0672 * max(0.69 - $w, 0) + 2 * $polycd}]
    set head [expr {345.8312 * $kit($corner,head) / ($weff + 0.1558)}]
    set dt [expr {$temp - 30.0}]
    set body [expr {$kit($corner,sheet) * ($l + 0.247) / $weff * (1 + 0.514e-3 * $dt + 0.122e-5 * $dt * $dt)}]
    return [expr {$head + $body}]
}

# res_generic_po: rp1 ohm/sq over w - 4 polycd + 0.056, tc1 = 891.6e-6, tc2 = 0.84e-6 about 27 C
proc generic_po {w l corner temp} {
    global kit
    set dt [expr {$temp - 27.0}]
    set width [expr {$w - 1e6 * (4 * $kit($corner,polycd) + 0.056e-6)}]
    return [expr {$kit($corner,rp1) * $l / $width * (1 + 0.8916e-3 * $dt + 0.8443e-6 * $dt * $dt)}]
}

# PLAN
# At 27 C, f(32) is 0.78 of typical at slow and 1.31 at fast (osc), so codes 0 and 63 must
# reach 1.34 and 0.75 of f(32) to leave 2 to 3 % beyond 4.00 MHz. A ratio of 0.93 % per code
# does that with the largest step at any corner still 0.02 % under 0.95 %, which leaves room
# for segment mismatch; 3 % at both ends would need 0.944 %.
set ratio 1.0093         ;# frequency ratio per code at tt
set x_mid 83170.0        ;# VH(32) - VL/2 in ohms, 0.416 V at 5 uA
set n_vl 15              ;# VL = 15 narrow units, 0.147 V at 5 uA
set n_bulk 12            ;# narrow units between VL and the drift string
set n_drift 8            ;# res_generic_po pieces that fill the rest up to tap 0

# Narrow units: res_high_po w=0.35 l=1, dense; 15 of them set VL.
# Segments: res_high_po w=2.85 (the kit's 2p85 device), one per code. At that width the head
# is 115 ohm, so even the smallest step (about 590 ohm) is one segment of 3.9 um or more.
# Drift string: res_generic_po w=1, fixed below tap 0 so that the drift hardly depends on the
# code. Its +892 ppm/K lifts x to about +510 ppm/K, which the bias's rising Ic/IL offsets
# down to +74 ppm/K of f at tt and +112 at fast (temp bench). At w=1 the poly CD matters less
# than at 0.4 um, so it moves +18 and -15 % at slow and fast, near the segments (+13, -14 %).
# The narrow units move less (+10, -11 %), so together the part below tap 0 tracks the
# segments and the steps hold.
set w_unit 0.35
set l_unit 1.0
set w_segment 2.85
set w_drift 1.0
set grid 0.01            ;# lengths are drawn on a 0.01 um grid

# SIZES AT TT, 27 C
set r_unit [high_po $w_unit $l_unit tt 27]
set x_0 [expr {$x_mid / pow($ratio, 32)}]
set r_drift_each [expr {($x_0 - ($n_vl / 2.0 + $n_bulk) * $r_unit) / $n_drift}]
set l_drift [expr {round($r_drift_each / [generic_po $w_drift 1.0 tt 27] / $grid) * $grid}]

# Each segment is sized against the tap below it as built, so rounding never accumulates.
proc x_taps {corner temp} {
    global n_vl n_bulk n_drift w_unit l_unit w_drift l_drift w_segment lengths
    set x [expr {($n_vl / 2.0 + $n_bulk) * [high_po $w_unit $l_unit $corner $temp] \
        + $n_drift * [generic_po $w_drift $l_drift $corner $temp]}]
    set out [list $x]
    foreach l $lengths {
        set x [expr {$x + [high_po $w_segment $l $corner $temp]}]
        lappend out $x
    }
    return $out
}

set lengths {}
for {set code 1} {$code < 64} {incr code} {
    set x [lindex [x_taps tt 27] end]
    set want [expr {[lindex [x_taps tt 27] 0] * pow($ratio, $code) - $x}]
    set low 0.0
    set high 100.0
    while {$high - $low > 1e-6} {
        set mid [expr {($low + $high) / 2}]
        if {[high_po $w_segment $mid tt 27] < $want} { set low $mid } else { set high $mid }
    }
    lappend lengths [expr {round($low / $grid) * $grid}]
}

# STEPS AND SPAN AT EACH CORNER, 27 C
foreach corner {tt slow fast} {
    set x [x_taps $corner 27]
    set step_min($corner) 1e9
    set step_max($corner) 0
    for {set code 1} {$code < 64} {incr code} {
        set step [expr {100.0 * ([lindex $x $code] / [lindex $x [expr {$code - 1}]] - 1)}]
        set step_min($corner) [expr {min($step_min($corner), $step)}]
        set step_max($corner) [expr {max($step_max($corner), $step)}]
    }
    set top($corner) [expr {[lindex $x 32] / [lindex $x 0]}]
    set bottom($corner) [expr {[lindex $x 32] / [lindex $x 63]}]
}

# First-order drift of 1/x, fitted through -40, 27 and 125 C as the temp bench fits f
proc drift {code corner} {
    set x [lindex [x_taps $corner 27] $code]
    set low [expr {$x / [lindex [x_taps $corner -40] $code] - 1}]
    set high [expr {$x / [lindex [x_taps $corner 125] $code] - 1}]
    set second [expr {($high / 98.0 + $low / 67.0) / 165.0}]
    return [expr {1e6 * ($high / 98.0 - $second * 98.0)}]
}

# NETLIST
set r_vl [expr {$n_vl * $r_unit}]
set x_tt [x_taps tt 27]
puts "* mr_ladder: VL at a fixed tap, VH chosen by TRIM from 64 taps spaced for equal frequency steps"
puts "* Generated by spice/gen_ladder.tcl, do not edit. From the kit's resistor models at 27 C:"
foreach corner {tt slow fast} {
    puts [format "* %-4s steps %.3f to %.3f %%, f(0)/f(32) = %.4f, f(63)/f(32) = %.4f" $corner \
        $step_min($corner) $step_max($corner) $top($corner) $bottom($corner)]
}
puts [format "* 1/x, with x = V(tap) - VL/2, drifts %+.0f, %+.0f and %+.0f ppm/K at codes 0, 32 and 63 at tt." \
    [drift 0 tt] [drift 32 tt] [drift 63 tt]]
puts [format "* units: ohm at tt, 27 C, r_vl=%.1f" $r_vl]
puts ".subckt mr_ladder VDD VSS top vl vh trim5 trim4 trim3 trim2 trim1 trim0 trim_b5 trim_b4 trim_b3 trim_b2 trim_b1 trim_b0"
puts ""
puts "* NARROW UNITS"
set node VSS
for {set i 1} {$i <= $n_vl + $n_bulk} {incr i} {
    set next [expr {$i == $n_vl ? "vl" : "u$i"}]
    puts "xru$i $next $node VSS sky130_fd_pr__res_high_po w=$w_unit l=[format %g $l_unit]"
    set node $next
}
puts ""
puts "* DRIFT STRING"
for {set i 1} {$i <= $n_drift} {incr i} {
    set next [expr {$i == $n_drift ? "tap0" : "d$i"}]
    puts [format "xrd%d %s %s sky130_fd_pr__res_generic_po w=%g l=%.2f" $i $next $node $w_drift $l_drift]
    set node $next
}
puts ""
puts "* TRIM SEGMENTS"
set taps {tap0}
for {set code 1} {$code < 64} {incr code} {
    set next [expr {$code == 63 ? "top" : "tap$code"}]
    puts [format "xrs%d %s tap%d VSS sky130_fd_pr__res_high_po w=%g l=%.2f" $code $next [expr {$code - 1}] $w_segment [lindex $lengths [expr {$code - 1}]]]
    lappend taps $next
}
puts ""
puts "* TAP TABLE (code: ohms from VSS to the tap, segment length below it in um)"
for {set code 0} {$code < 64} {incr code} {
    set length [expr {$code == 0 ? 0 : [lindex $lengths [expr {$code - 1}]]}]
    puts [format "* %2d: %.1f %.2f" $code [expr {[lindex $x_tt $code] + $r_vl / 2.0}] $length]
}
puts ""
puts "* TRIM TREE"
puts "* nfet pass gates, bit 0 at the leaves; they carry no DC current. The taps lie under 0.8 V,"
puts "* where the pfet half of a transmission gate stays off at every corner, so it is left out."
puts "* Widths grow towards vh, where the devices are few: 2.4 kOhm for the six in series at"
puts "* fast, 125 C, 1.62 V with the tap at 0.65 V (code 63), where W=2 throughout gave 9.6 kOhm."
set level_nodes $taps
foreach bit {0 1 2 3 4 5} width {4 6 8 12 16 20} {
    set area [expr {0.29 * $width}]
    set perimeter [expr {2 * $width + 0.58}]
    set pass($bit) [format "w=%g l=0.15 ad=%g as=%g pd=%g ps=%g" $width $area $area $perimeter $perimeter]
}
for {set bit 0} {$bit < 6} {incr bit} {
    set next_nodes {}
    for {set j 0} {$j < [llength $level_nodes] / 2} {incr j} {
        set out [expr {$bit == 5 ? "vh" : "t${bit}_$j"}]
        set low [lindex $level_nodes [expr {2 * $j}]]
        set high [lindex $level_nodes [expr {2 * $j + 1}]]
        foreach side {a b} tap [list $low $high] gate [list trim_b$bit trim$bit] {
            puts "xn${bit}_$j$side $tap $gate $out VSS sky130_fd_pr__nfet_01v8 $pass($bit)"
        }
        lappend next_nodes $out
    }
    set level_nodes $next_nodes
}
puts ""
puts "* TAP DECOUPLING"
puts "* 0.5 pF keeps each tap's time constant under 0.1 us with about 100 kOhm behind it"
puts "xcvl vl VSS sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6"
puts "xcvh vh VSS sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6"
puts ".ends mr_ladder"
