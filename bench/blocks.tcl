# Block decks of the model's parameters, run at the bench's own corner through the sign-off
# header, and the capacitors of the extracted core read from the sign-off netlist.

# A block deck: the sign-off header at temp and the sign-off netlist, whose mr_core is the
# drawn core's extraction when the configuration lists its layout.
proc block_deck {name body {temp 27}} {
    set dir $::env(SIGNOFF_DIR)
    set header [slurp $::env(SIGNOFF_HEADER)]
    if {![regsub -line {^\.temp .*$} $header ".temp $temp" header]} {
        fail "the header names no temperature"
    }
    set lines [list "moonrise-osc $name" $header ".include \"$::env(SIGNOFF_NETLIST)\""]
    spit [file join $dir $name.sp] [join [concat $lines [list $body ".end"]] \n]
}

# Values printed as "name = value" in a log, as a dict; every name asked for must be there.
proc log_figures {text names} {
    set figures {}
    foreach name $names {
        if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)\\s*$" $text -> value]
            || ![string is double -strict $value]} {
            fail "no figure $name in the block deck's log"
        }
        dict set figures $name $value
    }
    return $figures
}

# Columns of a wrdata file with a header line, as a dict of lists.
proc wrdata_columns {path} {
    set channel [open $path]
    gets $channel header
    set names [regexp -all -inline {\S+} $header]
    set columns {}
    foreach name $names {
        dict set columns $name {}
    }
    while {[gets $channel line] >= 0} {
        set values [regexp -all -inline {\S+} $line]
        if {![llength $values]} continue
        if {[llength $values] != [llength $names]} {
            close $channel
            fail "[file tail $path]: a row of [llength $values] values under [llength $names] names"
        }
        foreach name $names value $values {
            if {![string is double -strict $value]} {
                close $channel
                fail "[file tail $path]: '$value' is not a number"
            }
            dict lappend columns $name $value
        }
    }
    close $channel
    return $columns
}

# THE DRAWN CORE
# The bias block enabled and the sign-off netlist's mr_core (the extraction, when the
# configuration lists the core's layout), with TRIM and the switch controls from sources. A
# block deck reaches the core's own nets as xcore.NET: a source there forces the net and reads
# its current. trim is the deck's TRIM lines; controls maps a switch control to a level or a
# source's value, and the rest hold still (both capacitors held empty, every other switch off).
# Each comparator output drives the two buffer inputs that it drives in the macro.
set ::switch_nets {dis1 dis2 sa1 sa2 sb1 sb2 sbd r1l r1h r2l r2h}

proc trim_sources {code} {
    set vdd $::env(SIGNOFF_VDD)
    set lines {}
    for {set bit 0} {$bit < 6} {incr bit} {
        set level [expr {(($code >> $bit) & 1) * $vdd}]
        lappend lines "vtrim$bit trim$bit 0 $level" "vtrim_b$bit trim_b$bit 0 [expr {$vdd - $level}]"
    }
    return [join $lines \n]
}

proc drawn_core {trim {controls {}}} {
    set vdd $::env(SIGNOFF_VDD)
    set lines [list "vvdd vdd 0 {vdd}" "ven en_src 0 {vdd}" "ren en_src bias_en 1k" \
        "xbias vdd 0 bias_en vbp vbpc vbp_t ladder_top vbp_ctat vbn_ptat bias_ok mr_bias" $trim]
    foreach net $::switch_nets {
        set value [expr {$net in {dis1 dis2} ? $vdd : 0}]
        if {[dict exists $controls $net]} {
            set value [dict get $controls $net]
        }
        lappend lines "vsw_$net $net 0 $value"
    }
    lappend lines "xcore vdd 0 vbp vbpc vbp_t trim5 trim4 trim3 trim2 trim1 trim0 trim_b5 trim_b4 trim_b3 trim_b2 trim_b1 trim_b0 [join $::switch_nets] out1 out2 ladder_top mr_core"
    foreach side {1 2} {
        foreach load {a b} {
            lappend lines "xout$side$load out$side 0 0 vdd vdd out$side$load sky130_fd_sc_hd__buf_1"
        }
    }
    return [join $lines \n]
}

# LADDER AND MIRROR AT DC
# Every code in one DC sweep: a bench source counts the code and behavioural sources make the
# TRIM levels from it. The mirror's legs run into sources at 0.3 V. At codes 0, 32 and 63 a
# bench source draws 1 uA out of vh into vl, as the reference inputs do, for the resistance that
# turns their mean current into vh's shift; vl does not move, since the current below vl is IL
# with or without it. Then,
# at code 32, leg A alone at the middle of phase two and both legs at the middle of phase one
# give the mirror ratio.
proc ladder_dc {} {
    set bits {}
    for {set bit 5} {$bit >= 0} {incr bit -1} {
        set level "floor((v(code) + 0.5) / [expr {1 << $bit}]) - 2 * floor((v(code) + 0.5) / [expr {2 << $bit}])"
        lappend bits "btrim$bit trim$bit 0 v = {vdd} * ($level)" "btrim_b$bit trim_b$bit 0 v = {vdd} * (1 - ($level))"
    }
    set body [join [list [drawn_core [join [concat [list "vcode code 0 0"] $bits] \n]] \
        "vleg_a xcore.leg_a 0 0.3" "vleg_b xcore.leg_b 0 0.3" "iq xcore.vh xcore.vl dc 0" \
        ".control" "dc vcode 0 63 1" \
        "set wr_vecnames" "set wr_singlescale" \
        "wrdata ladder_dc.txt v(xcore.vh) v(xcore.vl)" \
        {*}[concat {*}[lmap code $::comparator_codes {list "alter iq dc = 0" "alter vcode dc = $code" "op" \
            "let a = v(xcore.vh)" "echo vh_free_$code = \$&a" "alter iq dc = 1u" "op" \
            "let a = v(xcore.vh)" "echo vh_drawn_$code = \$&a"}]] \
        "alter iq dc = 0" "alter vcode dc = 32" "op" \
        "let phase_one = v(xcore.vl) / 2" "let phase_two = (v(xcore.vl) + v(xcore.vh)) / 2" \
        "set phase_one = \$&phase_one" "set phase_two = \$&phase_two" \
        "alter vleg_a dc = \$phase_two" "alter vleg_b dc = \$phase_two" "op" \
        "let ia = abs(i(vleg_a))" "print ia" \
        "alter vleg_a dc = \$phase_one" "alter vleg_b dc = \$phase_one" "op" \
        "let i1 = abs(i(vleg_a)) + abs(i(vleg_b))" "print i1" ".endc"] \n]
    block_deck ladder_dc $body
    set text [run_deck ladder_dc]
    set columns [wrdata_columns [file join $::env(SIGNOFF_DIR) ladder_dc.txt]]
    foreach name {v(xcore.vh) v(xcore.vl)} {
        if {![dict exists $columns $name] || [llength [dict get $columns $name]] != 64} {
            fail "ladder_dc.txt has no 64 values of $name"
        }
    }
    set vh [dict get $columns v(xcore.vh)]
    set result [dict create vh $vh vl [lindex [dict get $columns v(xcore.vl)] 32]]
    set r_qh {}
    foreach code $::comparator_codes {
        set figures [log_figures $text [list vh_free_$code vh_drawn_$code]]
        lappend r_qh [expr {([dict get $figures vh_free_$code] - [dict get $figures vh_drawn_$code]) / 1e-6}]
    }
    dict set result r_qh [over_codes $vh $r_qh]
    set currents [log_figures $text {ia i1}]
    dict set result ic [dict get $currents ia]
    dict set result i1 [dict get $currents i1]
    return $result
}

# CAPACITORS OF THE EXTRACTED CORE
# The lines of mr_core in the sign-off netlist, read once.
proc core_text {} {
    if {[info exists ::core_text]} {
        return $::core_text
    }
    set text [string tolower [slurp $::env(SIGNOFF_NETLIST)]]
    set start [string first "\n.subckt mr_core " $text]
    set end [string first "\n.ends" $text [expr {$start + 1}]]
    if {$start < 0 || $end < 0} {
        fail "the sign-off netlist holds no mr_core"
    }
    set ::core_text [string range $text $start $end]
    return $::core_text
}

# The MIM units on c1 and c2 and the wiring capacitors that touch the nets in touch, in the
# flat extracted mr_core, as deck lines. Nets that a block deck has keep their name (kept);
# every other net becomes ground, since it holds still while the capacitor ramps.
proc core_capacitors {{kept {}} {touch {c1 c2}}} {
    set body [core_text]
    set lines {}
    set count 0
    foreach line [split $body \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] < 4} continue
        lassign $fields name a b value
        set a [string tolower $a]
        set b [string tolower $b]
        if {[string match -nocase {sky130_fd_pr__cap_mim_m3_1} $value]} {
            if {$a ni {c1 c2}} continue
            if {$b ne "vss"} {
                fail "a MIM unit on $a does not have its bottom plate on VSS"
            }
            lappend lines "xmim[incr count] $a 0 sky130_fd_pr__cap_mim_m3_1 [join [lrange $fields 4 end]]"
        } elseif {[string match -nocase c* $name]} {
            if {$a ni $touch && $b ni $touch} continue
            if {![string is double -strict $value]} {
                fail "the wiring capacitor $name has no plain value"
            }
            foreach net {a b} {
                if {[set $net] eq "vss" || [set $net] ni [concat {c1 c2 vdd} $kept]} {
                    set $net 0
                }
            }
            lappend lines "cwire[incr count] $a $b $value"
        }
    }
    if {"c1" in $touch && [llength [lsearch -all $lines xmim*]] < 2} {
        fail "the extracted mr_core has no MIM units on c1 and c2"
    }
    return [join $lines \n]
}

# Capacitance of c1 and c2 from those lines alone, by a 1 MHz AC point on each.
proc netlist_capacitance {} {
    set body [join [list "vvdd vdd 0 {vdd}" [core_capacitors] \
        "vc1 c1 0 dc 0 ac 1" "vc2 c2 0 dc 0 ac 0" \
        ".control" "ac lin 1 1e6 1e6" "let c_one = abs(imag(i(vc1))) / (2 * pi * 1e6)" \
        "print c_one" "alter vc1 ac = 0" "alter vc2 ac = 1" "ac lin 1 1e6 1e6" \
        "let c_two = abs(imag(i(vc2))) / (2 * pi * 1e6)" "print c_two" ".endc"] \n]
    block_deck capacitors $body
    set figures [log_figures [run_deck capacitors] {c_one c_two}]
    return [list [dict get $figures c_one] [dict get $figures c_two]]
}

# COMPARATOR
# Trip points from DC sweeps of the capacitor input against the reference at VL and at VH of
# codes 0, 32 and 63, then one transient of three half periods, one for each of those codes:
# the capacitor input ramps at the phase-one slope through VL, the reference moves to VH 16 ns
# after the ramp passes VL + 20 mV, so that a sample's offset still lets the comparator fire
# first, and the ramp goes on at the phase-two slope through VH. Both sides' comparators see
# the same input. Each output drives the two buffer inputs that it drives in
# the macro (mr_phase and the sequencer's hook).
set ::comparator_codes {0 32 63}

proc comparator_text {} {
    set vdd $::env(SIGNOFF_VDD)
    return [join [list [drawn_core [trim_sources 32] [dict create dis1 0 dis2 0 sa1 $vdd sbd $vdd]] \
        "vlink_c1 xcore.c1 inp 0" "vlink_c2 xcore.c2 inp dc 0" \
        "vlink_r1 xcore.ref1 ref 0" "vlink_r2 xcore.ref2 ref 0"] \n]
}

proc comparator_trips {levels} {
    set half [expr {$::env(SIGNOFF_VDD) / 2.0}]
    set control {}
    set names {}
    foreach level $levels {
        set index [llength $names]
        # coarse, then fine around side 1's trip with side 2 shifted onto it by vlink_c2
        lappend control "alter vref dc = $level" "alter vlink_c2 dc = 0" \
            "dc vin [expr {$level - 0.04}] [expr {$level + 0.04}] 0.002" \
            "meas dc coarse${index}_1 when v(out1)=$half rise=1" \
            "meas dc coarse${index}_2 when v(out2)=$half rise=1" \
            "let a = coarse${index}_2 - coarse${index}_1" "set shift${index} = \$&a" \
            "let a = coarse${index}_1 - 0.0015" "set low${index} = \$&a" \
            "let a = coarse${index}_1 + 0.0015" "set high${index} = \$&a" \
            "alter vlink_c2 dc = \$shift${index}" \
            "dc vin \$low${index} \$high${index} 0.0001" \
            "meas dc trip${index}_1 when v(out1)=$half rise=1" \
            "meas dc fine${index}_2 when v(out2)=$half rise=1" \
            "let trip${index}_2 = fine${index}_2 + \$shift${index}" \
            "print trip${index}_1 trip${index}_2"
        lappend names $index
    }
    set body [join [list [comparator_text] "vin inp 0 0" "vref ref 0 0" \
        ".control" {*}$control ".endc"] \n]
    block_deck comparator_dc $body
    set text [run_deck comparator_dc]
    set trips {}
    foreach index $names level $levels {
        set figures [log_figures $text [list trip${index}_1 trip${index}_2]]
        lappend trips [list [expr {[dict get $figures trip${index}_1] - $level}] \
            [expr {[dict get $figures trip${index}_2] - $level}]]
    }
    return $trips
}

# Delays at both slopes from the crossing of each side's own trip level. slope_one and
# slope_two are in V/s; trips are {VosL1 VosL2} then one pair per VH level.
proc comparator_delays {vl vh_levels trips slope_one slope_two} {
    set half [expr {$::env(SIGNOFF_VDD) / 2.0}]
    set slot 0.0
    set ramp {0 0}
    set ref [list 0 $vl]
    set crossings {}
    foreach vh $vh_levels {
        set start [expr {$slot + 20e-9}]
        set turn [expr {$start + ($vl + 0.02) / $slope_one + 16e-9}]
        set v_turn [expr {$slope_one * ($turn - $start)}]
        set stop [expr {$turn + ($vh + 0.06 - $v_turn) / $slope_two}]
        set end [expr {$stop + 20e-9}]
        lappend ramp $start 0 $turn $v_turn $stop [expr {$vh + 0.06}] $end [expr {$vh + 0.06}] [expr {$end + 2e-9}] 0
        lappend ref $turn $vl [expr {$turn + 1e-9}] $vh $end $vh [expr {$end + 2e-9}] $vl
        lappend crossings [list $start $turn $v_turn]
        set slot [expr {$end + 30e-9}]
    }
    set control {}
    set index 0
    foreach crossing $crossings {
        incr index
        lassign $crossing start turn
        foreach side {1 2} {
            lappend control "meas tran fire_one_${index}_$side when v(out$side)=$half rise=[expr {2 * $index - 1}]" \
                "meas tran fire_two_${index}_$side when v(out$side)=$half rise=[expr {2 * $index}]" \
                "print fire_one_${index}_$side fire_two_${index}_$side"
        }
    }
    set body [join [list [comparator_text] \
        "vin inp 0 pwl([join $ramp])" "vref ref 0 pwl([join $ref])" \
        ".control" "save v(out1) v(out2) v(inp)" "tran 0.05n ${slot} 0 0.2n" {*}$control ".endc"] \n]
    block_deck comparator_tran $body
    set text [run_deck comparator_tran]
    set td1 {{} {}}
    set td2 {{} {}}
    set index 0
    foreach crossing $crossings vh $vh_levels {
        incr index
        lassign $crossing start turn v_turn
        foreach side {1 2} {
            set figures [log_figures $text [list fire_one_${index}_$side fire_two_${index}_$side]]
            set vos_l [lindex $trips 0 [expr {$side - 1}]]
            set vos_h [lindex $trips $index [expr {$side - 1}]]
            set cross_one [expr {$start + ($vl + $vos_l) / $slope_one}]
            set cross_two [expr {$turn + ($vh + $vos_h - $v_turn) / $slope_two}]
            lset td1 [expr {$side - 1}] end+1 [expr {[dict get $figures fire_one_${index}_$side] - $cross_one}]
            lset td2 [expr {$side - 1}] end+1 [expr {[dict get $figures fire_two_${index}_$side] - $cross_two}]
        }
    }
    return [list $td1 $td2]
}

# BIAS START
# bias_en rising to bias_ok, for the model's own start.
proc bias_start {} {
    set half [expr {$::env(SIGNOFF_VDD) / 2.0}]
    set body [join [list "vvdd vdd 0 {vdd}" \
        "ven en_src 0 pwl(0 0 10n 0 11n {vdd})" "ren en_src bias_en 1k" \
        "xbias vdd 0 bias_en vbp vbpc vbp_t top vbp_ctat vbn_ptat bias_ok mr_bias" \
        "rtop top 0 130k" "xload bias_ok 0 0 vdd vdd bias_ok_load sky130_fd_sc_hd__buf_1" \
        ".control" "save v(bias_en) v(bias_ok)" "tran 0.1n 2u 0 1n" \
        "meas tran t_en when v(bias_en)=$half rise=1" \
        "meas tran t_ok when v(bias_ok)=$half rise=1" \
        "let t_bias = t_ok - t_en" "print t_bias" ".endc"] \n]
    block_deck bias_start $body
    return [dict get [log_figures [run_deck bias_start] t_bias] t_bias]
}

# REFERENCE CHARGE AND THE RUNNING SHIFTS
# The reference inputs at codes 0, 32 and 63 in the drawn core: the capacitors follow their
# ideal ramps from sources on c1 and c2, and the reference switches move as mr_phase moves them:
# to vh td1 + tlog1 after the VL crossing, break before make, and back to vl when the other
# side starts. Each code is its own transient from the operating point at that code.
# reference_charge holds vh and vl by sources at their DC values and reads the charge that vh
# gives the reference inputs in one period, out of the vh source. reference_shift leaves the
# ladder free and reads vh and vl at the crossings of the second period against their DC
# values: the running shifts. Their mean part builds with the ladder's own time constant, so a
# bench source draws the mean current Q f out of vh into vl until the transient starts, and the
# ladder starts where it runs.
proc reference_waves {vl level slope_one slope_two d1 d2 periods} {
    set vdd $::env(SIGNOFF_VDD)
    set t 10e-9
    set waves [dict create c1 {0 0} c2 {0 0}]
    foreach net {r1l r1h r2l r2h} {
        dict set waves $net [list 0 [expr {$net in {r1l r2l} ? $vdd : 0}]]
    }
    set crossings {}
    for {set period 1} {$period <= $periods} {incr period} {
        set from $t
        set crossings {}
        foreach side {1 2} {
            set cross_l [expr {$t + $vl / $slope_one}]
            set cross_h [expr {$cross_l + ($level - $vl) / $slope_two}]
            set end [expr {$cross_h + $d2}]
            set top [expr {$level + $slope_two * $d2}]
            dict lappend waves c$side $t 0 $cross_l $vl $end $top [expr {$end + 1e-9}] 0
            set on [expr {$cross_l + $d1}]
            dict lappend waves r${side}l $on $vdd [expr {$on + 0.1e-9}] 0 [expr {$end + 0.3e-9}] 0 [expr {$end + 0.4e-9}] $vdd
            dict lappend waves r${side}h [expr {$on + 0.3e-9}] 0 [expr {$on + 0.4e-9}] $vdd $end $vdd [expr {$end + 0.1e-9}] 0
            lappend crossings $cross_l $cross_h
            set t $end
        }
    }
    return [list $waves $from $t $crossings]
}

proc reference_deck {mode vl vh_dc slope_one slope_two td1 td2 phase {currents {}}} {
    set vdd $::env(SIGNOFF_VDD)
    set d1 [expr {[lindex $td1 0 1] + [dict get $phase tlog1_1_ns] * 1e-9}]
    set controls [dict create dis1 0 dis2 0 sa1 $vdd sbd $vdd]
    foreach net {r1l r1h r2l r2h} {
        dict set controls $net "pwl(0 0 1 0)"
    }
    set control {}
    set index 0
    foreach code $::comparator_codes {
        set level [lindex $vh_dc $code]
        set d2 [expr {[lindex $td2 0 $index] + [dict get $phase tlog2_1_ns] * 1e-9}]
        set periods [expr {$mode eq "charge" ? 1 : 2}]
        lassign [reference_waves $vl $level $slope_one $slope_two $d1 $d2 $periods] waves from to crossings
        for {set bit 0} {$bit < 6} {incr bit} {
            set high [expr {(($code >> $bit) & 1) * $vdd}]
            lappend control "alter vtrim$bit dc = $high" "alter vtrim_b$bit dc = [expr {$vdd - $high}]"
        }
        foreach net {c1 c2} {
            lappend control "alter @vforce_$net\[pwl\] = \[ [join [dict get $waves $net]] \]"
        }
        foreach net {r1l r1h r2l r2h} {
            lappend control "alter @vsw_$net\[pwl\] = \[ [join [dict get $waves $net]] \]"
        }
        if {$mode eq "charge"} {
            lappend control "alter vforce_vh dc = $level" \
                "tran 0.1n $to 0 0.5n" \
                "meas tran base_$index find i(vforce_vh) at=2n" \
                "meas tran q_$index integ i(vforce_vh) from=$from to=$to" \
                "let q_$index = -(q_$index - base_$index * [expr {$to - $from}])" "print q_$index"
        } else {
            set current [lindex $currents $index]
            lappend control "alter @ipre\[pwl\] = \[ 0 $current 1p 0 1 0 \]" \
                "tran 0.1n $to 0 0.5n"
            set k 0
            foreach {cross_l cross_h} $crossings {
                incr k
                lappend control "meas tran vh_at_${index}_$k find v(xcore.vh) at=$cross_h" \
                    "meas tran vl_at_${index}_$k find v(xcore.vl) at=$cross_l"
            }
            lappend control "let dvh_$index = (vh_at_${index}_1 + vh_at_${index}_2) / 2 - $level" \
                "let dvl_$index = (vl_at_${index}_1 + vl_at_${index}_2) / 2 - $vl" \
                "print dvh_$index dvl_$index"
        }
        incr index
    }
    set sources [list "vforce_c1 xcore.c1 0 pwl(0 0 1 0)" "vforce_c2 xcore.c2 0 pwl(0 0 1 0)"]
    if {$mode eq "charge"} {
        lappend sources "vforce_vh xcore.vh 0 dc 0" "vforce_vl xcore.vl 0 dc $vl"
    } else {
        lappend sources "ipre xcore.vh xcore.vl pwl(0 0 1 0)"
    }
    set body [join [list [drawn_core [trim_sources 0] $controls] {*}$sources \
        ".control" "save i(vforce_vh) v(xcore.vh) v(xcore.vl)" {*}$control ".endc"] \n]
    block_deck reference_$mode $body
    set text [run_deck reference_$mode]
    if {$mode eq "charge"} {
        return [lmap index {0 1 2} {dict get [log_figures $text q_$index] q_$index}]
    }
    return [list [lmap index {0 1 2} {dict get [log_figures $text dvh_$index] dvh_$index}] \
        [lmap index {0 1 2} {dict get [log_figures $text dvl_$index] dvl_$index}]]
}

# PHASE CONTROL AND SWITCHES
# bench/phase_blocks.sp as it stands, with half the corner's supply for @HALF@; its includes
# give way to the block deck's own.
set ::phase_figures {tlog1_1_ns tlog1_2_ns tlog2_1_ns tlog2_2_ns vstart_1_mv vstart_2_mv slope_one_1 slope_two_1 slope_one_2 slope_two_2}

proc phase_terms {} {
    set body {}
    foreach line [lrange [split [slurp [file join $::bench_root bench phase_blocks.sp]] \n] 1 end] {
        if {[regexp -nocase {^\s*\.include\s} $line] || [regexp -nocase {^\s*\.end\s*$} $line]} continue
        if {[regexp -nocase {^\s*\.param\s} $line]} {
            regsub -all -nocase {\mvdd\s*=\s*\S+} $line {} line
            if {[regexp -nocase {^\s*\.param\s*$} $line]} continue
        }
        lappend body $line
    }
    set half [format %.4f [expr {$::env(SIGNOFF_VDD) / 2.0}]]
    block_deck phase_blocks [string map [list @HALF@ $half] [join $body \n]]
    return [log_figures [run_deck phase_blocks] $::phase_figures]
}

# Piecewise-linear in VH between the comparator's three codes.
proc over_codes {vh points} {
    set levels [lmap code $::comparator_codes {lindex $vh $code}]
    set out {}
    foreach level $vh {
        set i [expr {$level <= [lindex $levels 1] ? 0 : 1}]
        set x0 [lindex $levels $i]
        set x1 [lindex $levels [expr {$i + 1}]]
        set y0 [lindex $points $i]
        set y1 [lindex $points [expr {$i + 1}]]
        lappend out [expr {$y0 + ($y1 - $y0) * ($level - $x0) / ($x1 - $x0)}]
    }
    return $out
}

# THE MODEL'S PARAMETERS
# Every parameter comes from the block decks above at 27 C and the corner's supply. Each
# side's C is its phase-two current over its phase-two slope, C as the ramp sees it (the
# extracted MIM and wiring, printed beside it, and the comparator's input); the mirror ratio is
# the ratio of the two slopes. dvh is left at zero here; model_sweep fills it in.
proc model_parameters {} {
    set ladder [ladder_dc]
    set vl [dict get $ladder vl]
    set vh [dict get $ladder vh]
    lassign [netlist_capacitance] c_netlist(1) c_netlist(2)
    set phase [phase_terms]

    # slopes for the comparator's ramps, in V/s
    set slope_one [expr {([dict get $phase slope_one_1] + [dict get $phase slope_one_2]) * 0.5e6}]
    set slope_two [expr {([dict get $phase slope_two_1] + [dict get $phase slope_two_2]) * 0.5e6}]
    set levels [lmap code $::comparator_codes {lindex $vh $code}]
    set trips [comparator_trips [concat [list $vl] $levels]]
    lassign [comparator_delays $vl $levels $trips $slope_one $slope_two] td1 td2
    set charges [reference_deck charge $vl $vh $slope_one $slope_two $td1 $td2 $phase]

    set p [dict create vl $vl t_bias [bias_start] vh $vh]
    dict set p dvh [lrepeat 64 0.0]
    dict set p dvl [lrepeat 64 0.0]
    dict set p mirror_dc [expr {[dict get $ladder i1] / [dict get $ladder ic]}]
    foreach side {1 2} {
        set i [expr {$side - 1}]
        set two [expr {[dict get $phase slope_two_$side] * 1e6}]
        set one [expr {[dict get $phase slope_one_$side] * 1e6}]
        dict set p c$side [expr {[dict get $ladder ic] / $two}]
        dict set p c_netlist$side $c_netlist($side)
        dict set p ic$side [dict get $ladder ic]
        dict set p m$side [expr {$one / $two}]
        dict set p vosl$side [lindex $trips 0 $i]
        dict set p vstart$side [expr {[dict get $phase vstart_${side}_mv] * 1e-3}]
        set delays [lindex $td1 $i]
        dict set p td1_$side [expr {([lindex $delays 0] + [lindex $delays 1] + [lindex $delays 2]) / 3.0}]
        dict set p tlog1_$side [expr {[dict get $phase tlog1_${side}_ns] * 1e-9}]
        dict set p tlog2_$side [expr {[dict get $phase tlog2_${side}_ns] * 1e-9}]
        dict set p vosh$side [over_codes $vh [lmap pair [lrange $trips 1 end] {lindex $pair $i}]]
        dict set p td2_$side [over_codes $vh [lindex $td2 $i]]
    }

    # the reference inputs' charge in a period and the ladder's resistance for it, for dvh; the
    # inputs of the shift deck, which model_sweep runs once f is known
    dict set p q_ref [over_codes $vh $charges]
    dict set p q_codes $charges
    dict set p r_qh [dict get $ladder r_qh]
    dict set p shift_inputs [list $vl $vh $slope_one $slope_two $td1 $td2 $phase]
    return $p
}

set ::model_scalars {c1 c2 ic1 ic2 m1 m2 vl vosl1 vosl2 vstart1 vstart2 td1_1 td1_2 tlog1_1 tlog1_2 tlog2_1 tlog2_2 t_bias}
set ::model_tables {vh dvh dvl vosh1 vosh2 td2_1 td2_2}

proc write_parameters {p path} {
    set lines {}
    foreach key $::model_scalars {
        lappend lines "$key [format %.9g [dict get $p $key]]"
    }
    foreach key $::model_tables {
        set code 0
        foreach value [dict get $p $key] {
            lappend lines "$key $code [format %.9g $value]"
            incr code
        }
    }
    spit $path "[join $lines \n]\n"
}

# f in MHz at each code from the model, in Icarus.
proc run_model {p name} {
    set vvp [file join $::bench_root build model mr_osc_sweep.vvp]
    if {![file exists $vvp]} {
        fail "the model is not built ($vvp); run make model"
    }
    set path [file join $::env(SIGNOFF_DIR) $name.txt]
    write_parameters $p $path
    if {[catch {exec vvp -n $vvp +params=$path 2>@1} text]} {
        fail "the model stopped on $name.txt: $text"
    }
    spit [file join $::env(SIGNOFF_DIR) $name.log] $text
    set f {}
    foreach {- code value} [regexp -all -inline -line {^f_mhz\s+(\d+)\s+(\S+)\s*$} $text] {
        if {$code != [llength $f] || ![string is double -strict $value]} {
            fail "the model's sweep printed code $code out of order or no number"
        }
        lappend f $value
    }
    if {[llength $f] != 64 || ![regexp -line {^codes = 64$} $text]} {
        fail "the model's sweep gave [llength $f] codes, not 64"
    }
    return $f
}

# The running shifts of vh and vl at the crossings. The reference inputs take Q from vh and
# give it to vl in each period, a mean current of Q f between vh and vl that lowers vh's DC
# level through the ladder's resistance r_qh and leaves vl's where it is; the first passes take
# that alone. The shift deck then gives vh and vl at the crossings at codes 0, 32 and 63, with
# the mean current from those passes, and the last pass takes those shifts. mr_refcomp's return
# is already in the DC tap voltages.
proc model_sweep {p} {
    foreach pass {1 2} {
        set f [run_model $p model_$pass]
        set dvh {}
        foreach q [dict get $p q_ref] r [dict get $p r_qh] mhz $f {
            lappend dvh [expr {-$r * $q * $mhz * 1e6}]
        }
        dict set p dvh $dvh
    }
    set f [run_model $p model_3]
    set currents [lmap code $::comparator_codes q [dict get $p q_codes] {expr {$q * [lindex $f $code] * 1e6}}]
    lassign [reference_deck shift {*}[dict get $p shift_inputs] $currents] dvh dvl
    set vh [dict get $p vh]
    dict set p dvh_mean [dict get $p dvh]
    dict set p dvh [over_codes $vh $dvh]
    dict set p dvl [over_codes $vh $dvl]
    set f [run_model $p model_4]
    return [list $f $p]
}

# The parameters as figures, in the units a reader expects.
proc print_parameters {p} {
    foreach side {1 2} {
        puts [format "c%d_pf = %.5f" $side [expr {[dict get $p c$side] * 1e12}]]
        puts [format "c_netlist%d_pf = %.5f" $side [expr {[dict get $p c_netlist$side] * 1e12}]]
        puts [format "mirror%d_ratio = %.5f" $side [dict get $p m$side]]
        puts [format "vosl%d_mv = %.3f" $side [expr {[dict get $p vosl$side] * 1e3}]]
        puts [format "vosh%d_32_mv = %.3f" $side [expr {[lindex [dict get $p vosh$side] 32] * 1e3}]]
        puts [format "vstart%d_mv = %.3f" $side [expr {[dict get $p vstart$side] * 1e3}]]
        puts [format "td1_%d_ns = %.4f" $side [expr {[dict get $p td1_$side] * 1e9}]]
        puts [format "td2_%d_32_ns = %.4f" $side [expr {[lindex [dict get $p td2_$side] 32] * 1e9}]]
        puts [format "tlog1_%d_ns = %.4f" $side [expr {[dict get $p tlog1_$side] * 1e9}]]
        puts [format "tlog2_%d_ns = %.4f" $side [expr {[dict get $p tlog2_$side] * 1e9}]]
    }
    puts [format "ic_ua = %.5f" [expr {[dict get $p ic1] * 1e6}]]
    puts [format "mirror_dc_ratio = %.5f" [dict get $p mirror_dc]]
    puts [format "vl_mv = %.3f" [expr {[dict get $p vl] * 1e3}]]
    foreach code {0 32 63} {
        puts [format "vh%d_mv = %.3f" $code [expr {[lindex [dict get $p vh] $code] * 1e3}]]
        puts [format "q_ref%d_fc = %.3f" $code [expr {[lindex [dict get $p q_ref] $code] * 1e15}]]
        puts [format "r_qh%d_kohm = %.3f" $code [expr {[lindex [dict get $p r_qh] $code] * 1e-3}]]
        puts [format "dvh_mean%d_mv = %.3f" $code [expr {[lindex [dict get $p dvh_mean] $code] * 1e3}]]
        puts [format "dvh%d_mv = %.3f" $code [expr {[lindex [dict get $p dvh] $code] * 1e3}]]
        puts [format "dvl%d_mv = %.3f" $code [expr {[lindex [dict get $p dvl] $code] * 1e3}]]
    }
    puts [format "t_bias_us = %.4f" [expr {[dict get $p t_bias] * 1e6}]]
}
