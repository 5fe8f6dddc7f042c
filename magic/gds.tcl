if {[catch {
    set mag $::env(GASC_MAG)
    set gds $::env(GASC_GDS)
    set cell [file rootname [file tail $mag]]

    # without the kit's rcfile Magic falls back to its minimum technology
    if {[tech name] ne "sky130A"} {
        error "technology is [tech name], not sky130A"
    }

    # load on a missing file makes an empty cell, so refuse it first
    if {![file readable $mag]} {
        error "cannot read $mag"
    }

    drc off
    load $mag
    if {[cellname list self] ne $cell} {
        error "$mag loaded as [cellname list self], not $cell"
    }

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
