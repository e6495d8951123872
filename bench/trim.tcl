#!/usr/bin/env tclsh
# trim: the trim step, then the macro at the chosen code at 27 C.
# The real-number model is not built yet, so the code comes from the ladder's designed
# ratios, and the figure is printed as f_designed_mhz rather than as the model-chosen f_mhz.
source [file join [file dirname [info script]] lib.tcl]

set code [trim_step]
write_deck trim_code [macro_body $code 8.2u] 27
run_deck trim_code
puts [format "f_designed_mhz = %.5f" [clock_mhz trim_code $::env(SIGNOFF_VDD)]]
