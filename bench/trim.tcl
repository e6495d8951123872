#!/usr/bin/env tclsh
# trim: the model picks the code for 4.00 MHz from this corner's block decks, and the macro runs
# at that code at 27 C in one transient.
source [file join [file dirname [info script]] lib.tcl]

trim_run
