read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design $::env(DESIGN)

# the clock is a plain net from its port, with no tree, so every register sees the port's edge at once
create_clock -name clk -period 100 [get_ports clk]
set_clock_transition $::env(INPUT_SLEW) [get_clocks clk]
set_input_delay 0 -clock clk [all_inputs -no_clocks]
set_output_delay 0 -clock clk [all_outputs]
set_input_transition $::env(INPUT_SLEW) [all_inputs -no_clocks]
set_load $::env(OUTPUT_LOAD) [all_outputs]

# PATHS picks the register-to-register or the input-to-register paths; no parasitics are read, so every net delay is zero
switch $::env(PATHS) {
    registers { set from [all_registers -clock_pins] }
    inputs { set from [all_inputs -no_clocks] }
    default { error "PATHS is $::env(PATHS), not registers or inputs" }
}
report_checks -path_delay max -from $from -to [all_registers -data_pins] -fields {slew cap input_pins} -digits 6 -format full
