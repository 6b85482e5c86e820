read_liberty inv.lib
read_verilog top.v
link_design top
set_input_transition {slew} [get_ports a]
set_load {load} [get_ports y]
set edge [lindex [get_timing_edges -from u1/A -to u1/Y] 0]
puts "figures [get_property $edge delay_max_rise] [get_property $edge delay_max_fall] [get_property [get_pins u1/Y] slew_max_rise] [get_property [get_pins u1/Y] slew_max_fall]"
report_dcalc -from u1/A -to u1/Y -digits 9
