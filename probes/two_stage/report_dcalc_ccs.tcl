# Shows that report_dcalc under set_delay_calculator ccs_ceff ends sta 3.1.0 (segmentation fault, exit 139)
# on this two-stage design, with no parasitics. Run in probes/two_stage/: sta -no_init -no_splash -exit report_dcalc_ccs.tcl
read_liberty ../../build/lib/tt/udtwin_sky130_fd_sc_hdll__tt_025C_1v80.lib
read_verilog two_stage_hdll.v
link_design two_stage
set_case_analysis 0 [get_ports an]
set_case_analysis 1 [get_ports c]
set_input_transition 0.2 [get_ports in]
set_load 0.15 [get_nets n1]
set_load 0.005 [get_ports out]
set_delay_calculator ccs_ceff
puts "report_dcalc u2 B -> Y under ccs_ceff:"
flush stdout
report_dcalc -from [get_pins u2/B] -to [get_pins u2/Y] -digits 4
puts "report_dcalc returned"
