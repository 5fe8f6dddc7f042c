if {[catch {
    set gds $::env(GASC_GDS)
    source [file join [file dirname [info script]] load.tcl]
    set cell [gasc_load]

    file delete -force $gds
    gds write $gds
    if {![file exists $gds] || [file size $gds] == 0} {
        error "gds write gave no output for $cell"
    }
} message]} {
    puts stderr "magic/gds.tcl: $message"
    exit 1
}

quit -noprompt
