# READY's last rising crossing of VDD/2, after which it stays high to the end of the file.
proc after_ready {file vdd} {
    lassign [::clockmeas::read_wave $file {ready}] times columns
    set values [lindex $columns 0]
    set supply [lrepeat [llength $times] $vdd]
    set last ""
    foreach {at rising full} [::clockmeas::crossings $times $values $supply] {
        set last [expr {$rising ? $at : ""}]
    }
    if {$last eq ""} {
        puts stderr "error: READY is not high at the end of $file"
        exit 1
    }
    return $last
}
