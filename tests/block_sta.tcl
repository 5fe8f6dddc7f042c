read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design $::env(DESIGN)

# the block is combinational, so a virtual clock launches at the inputs and captures at the outputs
create_clock -name virtual -period 100
set_input_delay 0 -clock virtual [all_inputs]
set_output_delay 0 -clock virtual [all_outputs]
set_input_transition $::env(INPUT_SLEW) [all_inputs]
set_load $::env(OUTPUT_LOAD) [all_outputs]

# no parasitics are read, so every net delay is zero
report_checks -path_delay max -fields {slew cap input_pins} -digits 6 -format full
