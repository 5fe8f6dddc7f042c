set design $::env(BLOCK_DESIGN)
set out $::env(BLOCK_DIR)
set row_cells {gasc_inv_2 gasc_tgmux2_1 gasc_ppm_1 gasc_dff_1 gasc_cfglat_1 gasc_tap gasc_fill_1}
set logic_cells {gasc_inv_2 gasc_tgmux2_1 gasc_ppm_1 gasc_dff_1 gasc_cfglat_1}
set utilisation_target 50
set placement_density 0.6

# whole rows and sites between core and die, for the pins
set core_space {5.44 5.44 2.76 2.76}

set_thread_count $::env(BLOCK_THREADS)

set times {}
proc timed {step body} {
    set start [clock milliseconds]
    uplevel 1 $body
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    lappend ::times $step $seconds
    puts [format "== %s: %.2f s" $step $seconds]
}

proc fail {message} {
    puts stderr "block: $message"
    exit 1
}

proc count_masters {} {
    set counts [dict create]
    foreach instance [[ord::get_db_block] getInsts] {
        dict incr counts [[$instance getMaster] getName]
    }
    return $counts
}

proc um {dbu} {
    return [ord::dbu_to_microns $dbu]
}

# the kit's strap pitch, or in a smaller core the core's own size with a pair of straps across it
proc strap_pitch {span standard} {
    if {$span >= $standard} {
        return [list $standard [expr {$standard / 2}]]
    }
    set pitch [expr {floor($span / 0.02) * 0.02}]
    return [list $pitch [expr {$pitch / 4}]]
}

# libraries and netlist
timed read {
    read_lef $::env(TECH_LEF)
    read_lef $::env(SITE_LEF)
    foreach lef $::env(CELL_LEFS) {
        read_lef $lef
    }
    read_liberty $::env(LIBERTY)
    read_verilog $::env(NETLIST)
    link_design $design
}

dict for {master count} [count_masters] {
    if {$master ni $::logic_cells} {
        fail "the netlist holds $count of $master, which is no logic cell of the library"
    }
}

# every signal net needs a driver because the library has no tie cell
foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] ne "SIGNAL"} {
        continue
    }
    set drivers 0
    foreach iterm [$net getITerms] {
        if {[$iterm isOutputSignal]} {
            incr drivers
        }
    }
    foreach bterm [$net getBTerms] {
        if {[$bterm getIoType] eq "INPUT"} {
            incr drivers
        }
    }
    if {$drivers != 1} {
        fail "net [$net getName] has $drivers drivers"
    }
}

# floorplan
timed floorplan {
    initialize_floorplan -site gasc_16t \
        -utilization $utilisation_target \
        -aspect_ratio 1 \
        -core_space $core_space
    make_tracks
    place_pins -hor_layers met3 -ver_layers met2 -min_distance 4 -min_distance_in_tracks
}

timed tapcell {
    tapcell -distance 14.72 -tapcell_master gasc_tap
}

# power grid
timed pdn {
    add_global_connection -net VPWR -pin_pattern {^VPWR$} -power
    add_global_connection -net VPWR -pin_pattern {^VPB$}
    add_global_connection -net VGND -pin_pattern {^VGND$} -ground
    add_global_connection -net VGND -pin_pattern {^VNB$}
    global_connect
    set_voltage_domain -power VPWR -ground VGND
    define_pdn_grid -name core -voltage_domains Core -pins met5
    add_pdn_stripe -grid core -layer met1 -width 0.48 -followpins
    set core [[ord::get_db_block] getCoreArea]
    lassign [strap_pitch [um [$core dx]] 27.14] pitch offset
    add_pdn_stripe -grid core -layer met4 -width 1.6 -pitch $pitch -offset $offset
    lassign [strap_pitch [um [$core dy]] 27.2] pitch offset
    add_pdn_stripe -grid core -layer met5 -width 1.6 -pitch $pitch -offset $offset
    add_pdn_connect -grid core -layers {met1 met4}
    add_pdn_connect -grid core -layers {met4 met5}
    pdngen
}

# placement
timed global_placement {
    global_placement -density $placement_density
}

timed detailed_placement {
    detailed_placement
    check_placement
}

# routing
set_routing_layers -signal met1-met4
set_global_routing_layer_adjustment met1-met4 0.2

timed global_route {
    global_route
}

timed detailed_route {
    detailed_route -output_drc $out/drt_violations.rpt -droute_end_iter 64
}

set violations [detailed_route_num_drvs]

# pins that the router reached with no access point of their own
set inaccessible {}
foreach instance [[ord::get_db_block] getInsts] {
    foreach iterm [$instance getITerms] {
        set net [$iterm getNet]
        if {$net eq "NULL" || [$net getSigType] ne "SIGNAL"} {
            continue
        }
        if {[llength [$iterm getPrefAccessPoints]] == 0} {
            lappend inaccessible "[$instance getName]/[[$iterm getMTerm] getName]"
        }
    }
}

timed fill {
    filler_placement gasc_fill_1
    check_placement
}

# figures
set block [ord::get_db_block]
set die [$block getDieArea]
set core [$block getCoreArea]
set core_width [um [$core dx]]
set core_height [um [$core dy]]
set core_area [expr {$core_width * $core_height}]
set counts [count_masters]
set logic_area 0.0
foreach instance [$block getInsts] {
    set master [$instance getMaster]
    if {[$master getName] ne "gasc_fill_1"} {
        set logic_area [expr {$logic_area + [um [$master getWidth]] * [um [$master getHeight]]}]
    }
}
set utilisation [expr {100.0 * $logic_area / $core_area}]

timed write {
    write_db $out/$design.odb
    write_def $out/$design.def
}

set report [open $out/route.rpt w]
puts $report [format "die_width_um %.2f" [um [$die dx]]]
puts $report [format "die_height_um %.2f" [um [$die dy]]]
puts $report [format "rows %d" [llength [$block getRows]]]
puts $report [format "io_pins %d" [llength [$block getBTerms]]]
puts $report [format "core_width_um %.2f" $core_width]
puts $report [format "core_height_um %.2f" $core_height]
puts $report [format "core_area_um2 %.1f" $core_area]
puts $report [format "cell_area_um2 %.1f" $logic_area]
puts $report [format "utilisation_pct %.1f" $utilisation]
foreach master $row_cells {
    puts $report [format "cells.%s %d" $master [expr {[dict exists $counts $master] ? [dict get $counts $master] : 0}]]
}
puts $report [format "drt_violations %d" $violations]
puts $report [format "pins_without_access %d" [llength $inaccessible]]
foreach {step seconds} $times {
    puts $report [format "time.%s_s %.2f" $step $seconds]
}
close $report

puts [format "core %.2f um x %.2f um, %.1f um2, utilisation %.1f%%" $core_width $core_height $core_area $utilisation]
puts "detailed routing violations: $violations"
puts "pins without an access point: [llength $inaccessible]"

# verdicts
if {$violations != 0} {
    fail "detailed routing left $violations violations ($out/drt_violations.rpt)"
}
if {[llength $inaccessible] > 0} {
    fail "pins without an access point: [join $inaccessible {, }]"
}
foreach master $row_cells {
    if {![dict exists $counts $master]} {
        fail "the placed block holds no $master"
    }
}
