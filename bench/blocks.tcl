# Block decks of the model's parameters, run at the bench's own corner through the sign-off
# header, and the capacitors of the extracted core read from the sign-off netlist.

# The core's blocks as schematics. The extracted mr_core in the netlist is flat, so its blocks
# are read from spice/ here; their names do not clash with it.
set ::core_blocks {mr_ladder mr_mirror mr_refcomp mr_switch mr_cap mr_cmp}

proc block_deck {name body {temp 27}} {
    set dir $::env(SIGNOFF_DIR)
    set header [slurp $::env(SIGNOFF_HEADER)]
    if {![regsub -line {^\.temp .*$} $header ".temp $temp" header]} {
        fail "the header names no temperature"
    }
    set lines [list "moonrise-osc $name" $header ".include \"$::env(SIGNOFF_NETLIST)\""]
    foreach block $::core_blocks {
        lappend lines ".include \"[file join $::bench_root spice $block.spice]\""
    }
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

# BIAS AND MIRROR
# The bias block enabled, the mirror's legs into sources at the given voltages; ladder_in names
# the net that takes the IL leg.
proc bias_mirror_text {leg_a leg_b ladder_in} {
    return [join [list \
        "vvdd vdd 0 {vdd}" \
        "ven en_src 0 {vdd}" "ren en_src bias_en 1k" \
        "xbias vdd 0 bias_en vbp_l vbp_c vbpc vbp_t bias_ok mr_bias" \
        "xmirror vdd 0 vbp_l vbp_c vbpc $ladder_in leg_a leg_b mr_mirror" \
        "vleg_a leg_a 0 $leg_a" "vleg_b leg_b 0 $leg_b"] \n]
}

# LADDER AND MIRROR AT DC
# Every code in one DC sweep: a bench source counts the code and behavioural sources make the
# TRIM levels from it. The IL leg and the charge return feed the ladder through 0 V sources.
# Then, at code 32, leg A alone at the middle of phase two and both legs at the middle of
# phase one give the mirror ratio.
proc ladder_dc {} {
    set bits {}
    for {set bit 5} {$bit >= 0} {incr bit -1} {
        set level "floor((v(code) + 0.5) / [expr {1 << $bit}]) - 2 * floor((v(code) + 0.5) / [expr {2 << $bit}])"
        lappend bits "btrim$bit trim$bit 0 v = {vdd} * ($level)" "btrim_b$bit trim_b$bit 0 v = {vdd} * (1 - ($level))"
    }
    set body [join [list [bias_mirror_text 0.3 0.3 il_out] \
        "vil il_out top 0" \
        "vcode code 0 0" {*}$bits \
        "xladder vdd 0 top vl vh trim5 trim4 trim3 trim2 trim1 trim0 trim_b5 trim_b4 trim_b3 trim_b2 trim_b1 trim_b0 mr_ladder" \
        "xrefcomp vdd 0 vbp_c vh_ret vl_ret mr_refcomp" \
        "vret_h vh_ret vh 0" "vret_l vl vl_ret 0" \
        ".control" "dc vcode 0 63 1" \
        "set wr_vecnames" "set wr_singlescale" \
        "wrdata ladder_dc.txt v(vh) v(vl) v(top) i(vil) i(vret_h)" \
        "alter vcode dc = 32" "op" \
        "let phase_one = v(vl) / 2" "let phase_two = (v(vl) + v(vh)) / 2" \
        "alter vleg_a dc = \$&phase_two" "alter vleg_b dc = \$&phase_two" "op" \
        "let ia = abs(i(vleg_a))" "print ia" \
        "alter vleg_a dc = \$&phase_one" "alter vleg_b dc = \$&phase_one" "op" \
        "let i1 = abs(i(vleg_a)) + abs(i(vleg_b))" "print i1" ".endc"] \n]
    block_deck ladder_dc $body
    set text [run_deck ladder_dc]
    set columns [wrdata_columns [file join $::env(SIGNOFF_DIR) ladder_dc.txt]]
    foreach name {v(vh) v(vl) v(top) i(vil) i(vret_h)} {
        if {![dict exists $columns $name] || [llength [dict get $columns $name]] != 64} {
            fail "ladder_dc.txt has no 64 values of $name"
        }
    }
    set result [dict create vh [dict get $columns v(vh)] top [dict get $columns v(top)]]
    dict set result vl [lindex [dict get $columns v(vl)] 32]
    dict set result il [expr {abs([lindex [dict get $columns i(vil)] 32])}]
    dict set result i_ret [expr {abs([lindex [dict get $columns i(vret_h)] 32])}]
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
# the capacitor input ramps at the phase-one slope through VL, the reference moves to VH 8 ns
# after that crossing, and the ramp goes on at the phase-two slope through VH. Both sides'
# comparators see the same input. Each output drives the two buffer inputs that it drives in
# the macro (mr_phase and the sequencer's hook).
set ::comparator_codes {0 32 63}

proc comparator_text {} {
    return [join [list "vvdd vdd 0 {vdd}" \
        "ven en_src 0 {vdd}" "ren en_src bias_en 1k" \
        "xbias vdd 0 bias_en vbp_l vbp_c vbpc vbp_t bias_ok mr_bias" \
        "xcmp1 vdd 0 inp ref vbp_t out1 mr_cmp" "xcmp2 vdd 0 inp ref vbp_t out2 mr_cmp" \
        "xload1a out1 0 0 vdd vdd load1a sky130_fd_sc_hd__buf_1" \
        "xload1b out1 0 0 vdd vdd load1b sky130_fd_sc_hd__buf_1" \
        "xload2a out2 0 0 vdd vdd load2a sky130_fd_sc_hd__buf_1" \
        "xload2b out2 0 0 vdd vdd load2b sky130_fd_sc_hd__buf_1"] \n]
}

proc comparator_trips {levels} {
    set half [expr {$::env(SIGNOFF_VDD) / 2.0}]
    set control {}
    set names {}
    foreach level $levels {
        set index [llength $names]
        lappend control "alter vref dc = $level" \
            "dc vin [expr {$level - 0.04}] [expr {$level + 0.04}] 0.0002" \
            "meas dc trip${index}_1 when v(out1)=$half rise=1" \
            "meas dc trip${index}_2 when v(out2)=$half rise=1" \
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
        set turn [expr {$start + ($vl + 0.005) / $slope_one + 8e-9}]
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
        "xbias vdd 0 bias_en vbp_l vbp_c vbpc vbp_t bias_ok mr_bias" \
        "xload bias_ok 0 0 vdd vdd bias_ok_load sky130_fd_sc_hd__buf_1" \
        ".control" "save v(bias_en) v(bias_ok)" "tran 0.1n 2u 0 1n" \
        "meas tran t_en when v(bias_en)=$half rise=1" \
        "meas tran t_ok when v(bias_ok)=$half rise=1" \
        "let t_bias = t_ok - t_en" "print t_bias" ".endc"] \n]
    block_deck bias_start $body
    return [dict get [log_figures [run_deck bias_start] t_bias] t_bias]
}

# REFERENCE CHARGE
# The charge that vh gives the reference inputs in one period, with the switches, both
# comparators and the extracted wiring on ref1, ref2 and vh, at codes 0, 32 and 63. vl and vh
# are held by sources at their DC values, the capacitors follow their ideal ramps from sources,
# and the reference switches move as mr_phase moves them: to vh td1 + tlog1 after the VL
# crossing, break before make, and back to vl when the other side starts. Two periods a code;
# the second is read, as the mean current out of the vh source times the period.
proc reference_charge {vl levels slope_one slope_two td1 td2 phase} {
    set d1 [expr {[lindex $td1 0 1] + [dict get $phase tlog1_1_ns] * 1e-9}]
    set vdd $::env(SIGNOFF_VDD)
    set t 20e-9
    set c1 {0 0}
    set c2 {0 0}
    set vh_wave [list 0 [lindex $levels 0]]
    foreach net {r1l r1h r2l r2h} {
        set wave($net) [list 0 [expr {$net in {r1l r2l} ? $vdd : 0}]]
    }
    set windows {}
    foreach level $levels index {0 1 2} {
        set d2 [expr {[lindex $td2 0 $index] + [dict get $phase tlog2_1_ns] * 1e-9}]
        lappend vh_wave $t [lindex $vh_wave end] [expr {$t + 1e-9}] $level
        set t [expr {$t + 10e-9}]
        foreach period {1 2} {
            if {$period == 2} {
                set from $t
            }
            foreach side {1 2} {
                set cross_l [expr {$t + $vl / $slope_one}]
                set cross_h [expr {$cross_l + ($level - $vl) / $slope_two}]
                set end [expr {$cross_h + $d2}]
                set top [expr {$level + $slope_two * $d2}]
                lappend c$side $t 0 $cross_l $vl $end $top [expr {$end + 1e-9}] 0
                set on [expr {$cross_l + $d1}]
                lappend wave(r${side}l) $on $vdd [expr {$on + 0.1e-9}] 0 [expr {$end + 0.3e-9}] 0 [expr {$end + 0.4e-9}] $vdd
                lappend wave(r${side}h) [expr {$on + 0.3e-9}] 0 [expr {$on + 0.4e-9}] $vdd $end $vdd [expr {$end + 0.1e-9}] 0
                set t $end
            }
        }
        lappend windows [list $from $t]
        set t [expr {$t + 20e-9}]
    }
    set control {}
    foreach window $windows index {0 1 2} {
        lassign $window from to
        lappend control "meas tran q_$index integ i(vvh) from=$from to=$to" "print q_$index"
    }
    set sources [list "vc1 c1 0 pwl([join $c1])" "vc2 c2 0 pwl([join $c2])" "vvh vh 0 pwl([join $vh_wave])" "vvl vl 0 $vl"]
    foreach net {r1l r1h r2l r2h} {
        lappend sources "v$net $net 0 pwl([join $wave($net)])"
    }
    set body [join [list "vvdd vdd 0 {vdd}" \
        "ven en_src 0 {vdd}" "ren en_src bias_en 1k" \
        "xbias vdd 0 bias_en vbp_l vbp_c vbpc vbp_t bias_ok mr_bias" \
        {*}$sources "vlegs legs 0 0" \
        "xswitch vdd 0 0 0 0 0 0 0 0 r1l r1h r2l r2h legs legs c1 c2 vl vh ref1 ref2 mr_switch" \
        "xcmp1 vdd 0 c1 ref1 vbp_t out1 mr_cmp" "xcmp2 vdd 0 c2 ref2 vbp_t out2 mr_cmp" \
        "xload1a out1 0 0 vdd vdd load1a sky130_fd_sc_hd__buf_1" \
        "xload1b out1 0 0 vdd vdd load1b sky130_fd_sc_hd__buf_1" \
        "xload2a out2 0 0 vdd vdd load2a sky130_fd_sc_hd__buf_1" \
        "xload2b out2 0 0 vdd vdd load2b sky130_fd_sc_hd__buf_1" \
        "* WIRING OF THE EXTRACTED CORE ON THE REFERENCES AND VH" \
        [core_capacitors {ref1 ref2 vl vh r1l r1h r2l r2h} {ref1 ref2 vh}] \
        ".control" "save i(vvh) v(ref1) v(ref2)" "tran 0.1n $t 0 0.5n" {*}$control ".endc"] \n]
    block_deck reference_charge $body
    set text [run_deck reference_charge]
    return [lmap index {0 1 2} {expr {-[dict get [log_figures $text q_$index] q_$index]}}]
}

# PHASE CONTROL AND SWITCHES
# bench/phase_blocks.sp with the capacitors of the extracted core in place of mr_cap.
set ::phase_figures {tlog1_1_ns tlog1_2_ns tlog2_1_ns tlog2_2_ns tlog_skew_ns vstart_1_mv vstart_2_mv ia_ua i1_ua ceff_1_pf ceff_2_pf}

proc phase_terms {} {
    set deck [slurp [file join $::bench_root bench phase_blocks.sp]]
    set lines [split $deck \n]
    set kept {}
    set body {}
    set replaced 0
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\s*\.include\s} $line] || [regexp -nocase {^\s*\.end\s*$} $line]} continue
        if {[regexp -nocase {^\s*\.param\s} $line]} {
            regsub -all -nocase {\mvdd\s*=\s*\S+} $line {} line
            if {[regexp -nocase {^\s*\.param\s*$} $line]} continue
        }
        if {[regexp -nocase {^\s*xcap\s+0\s+c1\s+c2\s+mr_cap\s*$} $line]} {
            set line "* CAPACITORS OF THE EXTRACTED CORE\n[core_capacitors {ref1 ref2 leg_a leg_b dis1 dis2 sa1 sa2 sb1 sb2 sbd r1l r1h r2l r2h vl vh}]"
            incr replaced
        }
        lappend body $line
    }
    if {$replaced != 1} {
        fail "bench/phase_blocks.sp has no single 'xcap 0 c1 c2 mr_cap' line"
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
# Every parameter comes from the block decks above at 27 C and the corner's supply, and the
# capacitors from the extracted netlist. dvh is left at zero here; model_sweep fills it in.
proc model_parameters {} {
    set ladder [ladder_dc]
    set vl [dict get $ladder vl]
    set vh [dict get $ladder vh]
    lassign [netlist_capacitance] c_netlist(1) c_netlist(2)
    set phase [phase_terms]

    # slopes for the comparator's ramps
    set c_mean [expr {([dict get $phase ceff_1_pf] + [dict get $phase ceff_2_pf]) * 0.5e-12}]
    set slope_two [expr {[dict get $ladder ic] / $c_mean}]
    set slope_one [expr {[dict get $ladder i1] / $c_mean}]
    set levels [lmap code $::comparator_codes {lindex $vh $code}]
    set trips [comparator_trips [concat [list $vl] $levels]]
    lassign [comparator_delays $vl $levels $trips $slope_one $slope_two] td1 td2
    set charges [reference_charge $vl $levels $slope_one $slope_two $td1 $td2 $phase]

    set p [dict create vl $vl t_bias [bias_start] vh $vh]
    dict set p dvh [lrepeat 64 0.0]
    foreach side {1 2} {
        set i [expr {$side - 1}]
        dict set p c$side [expr {[dict get $phase ceff_${side}_pf] * 1e-12}]
        dict set p c_netlist$side $c_netlist($side)
        dict set p ic$side [dict get $ladder ic]
        dict set p m$side [expr {[dict get $ladder i1] / [dict get $ladder ic]}]
        dict set p vosl$side [lindex $trips 0 $i]
        dict set p vstart$side [expr {[dict get $phase vstart_${side}_mv] * 1e-3}]
        set delays [lindex $td1 $i]
        dict set p td1_$side [expr {([lindex $delays 0] + [lindex $delays 1] + [lindex $delays 2]) / 3.0}]
        dict set p tlog1_$side [expr {[dict get $phase tlog1_${side}_ns] * 1e-9}]
        dict set p tlog2_$side [expr {[dict get $phase tlog2_${side}_ns] * 1e-9}]
        dict set p vosh$side [over_codes $vh [lmap pair [lrange $trips 1 end] {lindex $pair $i}]]
        dict set p td2_$side [over_codes $vh [lindex $td2 $i]]
    }

    # charge that vh gives the reference inputs in a period, at each code, for dvh
    dict set p q_ref [over_codes $vh $charges]
    dict set p r_hl [lmap level $vh {expr {($level - $vl) / ([dict get $ladder il] + [dict get $ladder i_ret])}}]
    dict set p ia_phase [expr {[dict get $phase ia_ua] * 1e-6}]
    dict set p tlog_skew [expr {[dict get $phase tlog_skew_ns] * 1e-9}]
    return $p
}

set ::model_scalars {c1 c2 ic1 ic2 m1 m2 vl vosl1 vosl2 vstart1 vstart2 td1_1 td1_2 tlog1_1 tlog1_2 tlog2_1 tlog2_2 t_bias}
set ::model_tables {vh dvh vosh1 vosh2 td2_1 td2_2}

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

# The running shift of vh: the reference inputs take Q from vh at each VL crossing and give it
# back to vl, a mean current of Q f (Q for both sides in one period) past the ladder between vh
# and vl, whose top is fed by a current. mr_refcomp's return is already in the DC tap voltages.
# Two passes settle f and dvh together.
proc model_sweep {p} {
    set vl [dict get $p vl]
    foreach pass {1 2 3} {
        set f [run_model $p model_$pass]
        if {$pass == 3} break
        set dvh {}
        foreach q [dict get $p q_ref] r [dict get $p r_hl] mhz $f {
            lappend dvh [expr {-$r * $q * $mhz * 1e6}]
        }
        dict set p dvh $dvh
    }
    return [list $f $p]
}

# The parameters as figures, in the units a reader expects.
proc print_parameters {p} {
    foreach side {1 2} {
        puts [format "c%d_pf = %.5f" $side [expr {[dict get $p c$side] * 1e12}]]
        puts [format "c_netlist%d_pf = %.5f" $side [expr {[dict get $p c_netlist$side] * 1e12}]]
        puts [format "vosl%d_mv = %.3f" $side [expr {[dict get $p vosl$side] * 1e3}]]
        puts [format "vosh%d_32_mv = %.3f" $side [expr {[lindex [dict get $p vosh$side] 32] * 1e3}]]
        puts [format "vstart%d_mv = %.3f" $side [expr {[dict get $p vstart$side] * 1e3}]]
        puts [format "td1_%d_ns = %.4f" $side [expr {[dict get $p td1_$side] * 1e9}]]
        puts [format "td2_%d_32_ns = %.4f" $side [expr {[lindex [dict get $p td2_$side] 32] * 1e9}]]
        puts [format "tlog1_%d_ns = %.4f" $side [expr {[dict get $p tlog1_$side] * 1e9}]]
        puts [format "tlog2_%d_ns = %.4f" $side [expr {[dict get $p tlog2_$side] * 1e9}]]
    }
    puts [format "ic_ua = %.5f" [expr {[dict get $p ic1] * 1e6}]]
    puts [format "ia_phase_ua = %.5f" [expr {[dict get $p ia_phase] * 1e6}]]
    puts [format "mirror_ratio = %.5f" [dict get $p m1]]
    puts [format "vl_mv = %.3f" [expr {[dict get $p vl] * 1e3}]]
    foreach code {0 32 63} {
        puts [format "q_ref%d_fc = %.3f" $code [expr {[lindex [dict get $p q_ref] $code] * 1e15}]]
        puts [format "vh%d_mv = %.3f" $code [expr {[lindex [dict get $p vh] $code] * 1e3}]]
        puts [format "dvh%d_mv = %.3f" $code [expr {[lindex [dict get $p dvh] $code] * 1e3}]]
    }
    puts [format "t_bias_us = %.4f" [expr {[dict get $p t_bias] * 1e6}]]
}
