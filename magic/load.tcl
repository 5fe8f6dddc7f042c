# load the .mag that GASC_MAG names, refusing anything but the kit's technology and that cell
proc gasc_load {} {
    set mag $::env(GASC_MAG)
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
    return $cell
}
