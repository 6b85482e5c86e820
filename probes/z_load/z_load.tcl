# z_load probe: OpenSTA 3.1.0, `sta -no_init -no_splash -exit z_load.tcl`, in probes/z_load/.
# Environment: KIT (hd|hdll), LOAD (pF), ON (port: set_load on port z | net: set_load on net z).
set kit $env(KIT)
set load $env(LOAD)
set load_on $env(ON)
read_liberty ../../build/lib/tt/udtwin_sky130_fd_sc_${kit}__tt_025C_1v80.lib
read_verilog z_load_${kit}.v
link_design z_load
set_input_transition 0.1 [get_ports a]
if {$load_on == "port"} {
  set_load $load [get_ports z]
} elseif {$load_on == "net"} {
  set_load $load [get_nets z]
} else {
  error "ON must be port or net, not $load_on"
}

proc arc_delay {from to rf} {
  set e [lindex [get_timing_edges -from $from -to $to] 0]
  return [get_property $e delay_max_$rf]
}

set c_z [get_property [get_lib_pins */sky130_fd_sc_${kit}__ebufn_2/Z] capacitance]
puts "=== $kit set_load $load on $load_on, Z capacitance $c_z"
foreach rf {rise fall} {
  puts [format "RESULT %s %s %s load %.6f c_z %s u1_cell_%s %.5f u1/Z_%s_slew %.5f" \
    $kit $load_on $rf $load $c_z $rf [arc_delay u1/A u1/Z $rf] $rf [get_property [get_pins u1/Z] slew_max_$rf]]
}
report_net -digits 6 z
report_checks -unconstrained -rise_from [get_ports a] -to [get_ports z] -fields {slew cap input_pins} -digits 5
report_checks -unconstrained -fall_from [get_ports a] -to [get_ports z] -fields {slew cap input_pins} -digits 5
report_dcalc -from [get_pins u1/A] -to [get_pins u1/Z] -digits 6
