set design $::env(BLOCK_DESIGN)
set start [clock milliseconds]

yosys read_liberty -lib $::env(LIBERTY)
yosys read_slang {*}$::env(RTL) --top $design
yosys hierarchy -check -top $design
yosys proc
yosys flatten
yosys opt -purge
yosys techmap
yosys opt -purge

# the fine-grained cells go straight onto the library's inverter, mux and flip-flop, and abc, which refuses a
# library of so few cell classes, is left out; the RTL instantiates the adders and the configuration latches itself
yosys techmap -map $::env(CELL_MAP)

# inner buses are split into single wires first, because flattening the frames leaves a slice of one bus as an
# alias of another, which write_verilog would give as an assign
yosys splitnets

# inner wires lose their names, so that each net has exactly one and the netlist holds instances alone, with no assign
yosys rename -hide w:* x:* %d
yosys opt_clean -purge
yosys stat

yosys select -assert-none t:* t:gasc_inv_2 t:gasc_tgmux2_1 t:gasc_ppm_1 t:gasc_dff_1 t:gasc_cfglat_1 %u %u %u %u %d
yosys select -assert-min 1 t:gasc_inv_2
yosys select -assert-min 1 t:gasc_tgmux2_1
yosys select -assert-min 1 t:gasc_ppm_1
yosys select -assert-min 1 t:gasc_dff_1
yosys select -assert-min 1 t:gasc_cfglat_1

yosys write_verilog -noattr -noexpr $::env(NETLIST)

set report [open $::env(BLOCK_DIR)/synth.rpt w]
puts $report "design $design"
puts $report [format "time.synthesis_s %.2f" [expr {([clock milliseconds] - $start) / 1000.0}]]
close $report
