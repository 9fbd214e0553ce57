# ixant12_rowcells constraints; values from block/spec.toml [rowcells] (a test compares them)
create_clock -name vclk -period 2.0
set_input_delay 0.2 -clock vclk [get_ports {a b c d}]
set_output_delay 0.2 -clock vclk [get_ports {y_*}]
set_input_transition 0.1 [get_ports {a b c d}]
set_load 0.005 [get_ports {y_*}]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set_max_transition 1.5 [current_design]
set_max_capacitance 0.2 [current_design]
