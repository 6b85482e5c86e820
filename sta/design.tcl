# OpenSTA: the mapped test design on its library, a virtual clock on every input and output;
# udtwin design sets lib, netlist, top and report before sourcing this
read_liberty $lib
read_verilog $netlist
link_design $top
create_clock -name vclk -period 10.0
set_input_delay 0 -clock vclk [all_inputs]
set_output_delay 0 -clock vclk [all_outputs]
set_input_transition 0.1 [all_inputs]
set_load 0.005 [all_outputs]
report_checks -path_delay max -group_path_count 1000 -endpoint_path_count 1 -format json > $report
