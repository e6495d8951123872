set root [file normalize [file join [file dirname [info script]] ..]]

proc fail {message} {
  puts stderr "flow: $message"
  exit 1
}

# RUN FOLDER
if {[info exists env(SIGNOFF_DIR)]} {
  set run [file normalize [file join $env(SIGNOFF_DIR) orfs]]
} else {
  set run [file join $root build flow]
}
if {![info exists env(FLOW_HOME)]} {
  fail "FLOW_HOME is not set"
}
file delete -force $run
file mkdir $run

# STOCK FLOW
set flow_make [list make -C $run -f [file join $env(FLOW_HOME) Makefile] \
  DESIGN_CONFIG=[file join $root flow config.mk]]
set make_log [file join $run make.log]
set time_log [file join $run time.log]
if {[catch {exec /usr/bin/time -o $time_log -f "%U %S %e" {*}$flow_make finish \
      >& $make_log < /dev/null} message]} {
  catch {puts stderr [exec tail -n 30 $make_log]}
  fail "the OpenROAD flow stopped: $message"
}
set results [file join $run results sky130hd mr_seq base]
set logs [file join $run logs sky130hd mr_seq base]

# ROUTE VIOLATIONS
set metrics_file [file join $logs 5_2_route.json]
if {[catch {open $metrics_file} channel]} {
  fail "no detailed-route metrics: $channel"
}
set metrics [read $channel]
close $channel
if {![regexp {"detailedroute__route__drc_errors"\s*:\s*([0-9]+)\s*[,\}]} $metrics -> violations]} {
  fail "no violation count in $metrics_file"
}

# SIGN-OFF TIMING
# Each Liberty corner of the design's configuration is loaded alone, on the routed design with
# its extracted parasitics.
if {[catch {exec {*}$flow_make -s print-SLOW_LIB_FILES print-FAST_LIB_FILES < /dev/null} listing]} {
  fail "the flow's Liberty files cannot be read: $listing"
}
set corners [dict create]
foreach corner {slow fast} {
  set key [string toupper $corner]_LIB_FILES
  if {![regexp -line "^$key: (\\S+)\\s*\$" $listing -> lib] || ![file isfile $lib]} {
    fail "no Liberty file for the $corner corner"
  }
  dict set corners $corner $lib
}

set env(FLOW_RESULTS) $results
set env(FLOW_SDC) [file join $root flow mr_seq.sdc]
set slack [dict create]
dict for {corner lib} $corners {
  set env(FLOW_LIB) $lib
  set env(FLOW_REPORT) [file join $run timing_$corner.rpt]
  set sta_log [file join $run sta_$corner.log]
  if {[catch {exec openroad -no_init -no_splash -threads 1 -exit [file join $root flow sta.tcl] \
        >& $sta_log < /dev/null} message]} {
    fail "timing at $corner stopped: $message"
  }
  set channel [open $sta_log]
  set text [read $channel]
  close $channel
  foreach check {setup hold} {
    if {![regexp -line "^${check}_slack_ns = (-?\[0-9\]+\\.\[0-9\]+)\$" $text -> value]
        || abs($value) > 1e6} {
      fail "no $check slack at $corner in $sta_log"
    }
    dict set slack $check $corner $value
  }
}

# FIGURES
puts "route_violations = $violations"
foreach corner {slow fast} {
  puts "setup_slack_${corner}_ns = [dict get $slack setup $corner]"
  puts "hold_slack_${corner}_ns = [dict get $slack hold $corner]"
}
if {[catch {open $time_log} channel] == 0} {
  lassign [split [string trim [read $channel]]] user system wall
  close $channel
  puts "flow CPU time: $user s user, $system s system, $wall s wall"
}
