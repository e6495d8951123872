#!/usr/bin/env tclsh
# trim: the trim step, with the macro at the chosen code in the same transient at 27 C.
# The real-number model is not built yet, so the code comes from the ladder's designed
# ratios, and the figure is printed as f_designed_mhz rather than as the model-chosen f_mhz.
source [file join [file dirname [info script]] lib.tcl]

lassign [trim_step] code f_code
puts [format "f_designed_mhz = %.5f" $f_code]
