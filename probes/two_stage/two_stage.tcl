# two_stage probe: OpenSTA 3.1.0, `sta -no_init -no_splash -exit two_stage.tcl`, in probes/two_stage/.
# Environment: KIT (hd|hdll), S1 (ns), C1 (pF), C2 (pF), NET (lumped: zero-wire net n1 with C1 as its
# wire load, no parasitics | spef: n1.spef, C1 at u1/Y and 1 ohm to u2/B).
set kit $env(KIT)
set s1 $env(S1)
set c1 $env(C1)
set c2 $env(C2)
set net_mode $env(NET)
read_liberty ../../build/lib/tt/udtwin_sky130_fd_sc_${kit}__tt_025C_1v80.lib
read_verilog two_stage_${kit}.v
link_design two_stage
set_case_analysis 0 [get_ports an]
set_case_analysis 1 [get_ports c]
set_input_transition $s1 [get_ports in]
set_load $c2 [get_ports out]
if {$net_mode == "lumped"} {
  set_load $c1 [get_nets n1]
} else {
  if {$c1 != 0.15} { error "n1.spef holds C1 = 0.15 pF" }
  read_spef n1.spef
  report_parasitic_annotation -report_unannotated
}

proc arc_delay {from to rf} {
  set e [lindex [get_timing_edges -from $from -to $to] 0]
  return [get_property $e delay_max_$rf]
}

foreach dc {dmp_ceff_elmore ccs_ceff prima} {
  set_delay_calculator $dc
  puts "=== $kit $net_mode $dc s1 $s1 C1 $c1 C2 $c2"
  # input rises: u1/Y falls, u2/Y rises; input falls: u1/Y rises, u2/Y falls.
  # u2/Y's pin slew is not printed: it is the largest over all arcs into u2/Y, not the B arc's.
  foreach {in_rf u1_rf u2_rf} {rise fall rise  fall rise fall} {
    puts [format "RESULT %s %s %s in_%s u1_cell_%s %.5f u1/Y_%s_slew %.5f u2/B_%s_slew %.5f u2_cell_%s %.5f" \
      $kit $net_mode $dc $in_rf \
      $u1_rf [arc_delay u1/A u1/Y $u1_rf] \
      $u1_rf [get_property [get_pins u1/Y] slew_max_$u1_rf] \
      $u1_rf [get_property [get_pins u2/B] slew_max_$u1_rf] \
      $u2_rf [arc_delay u2/B u2/Y $u2_rf]]
  }
  report_checks -unconstrained -rise_from [get_ports in] -to [get_ports out] -fields {slew cap input_pins} -digits 4
  report_checks -unconstrained -fall_from [get_ports in] -to [get_ports out] -fields {slew cap input_pins} -digits 4
  # report_dcalc under ccs_ceff ends sta 3.1.0 with a segmentation fault (report_dcalc_ccs.tcl shows it),
  # so it is asked only of the other two calculators.
  if {$dc != "ccs_ceff"} {
    report_dcalc -from [get_pins u1/A] -to [get_pins u1/Y] -digits 4
    report_dcalc -from [get_pins u2/B] -to [get_pins u2/Y] -digits 4
  }
}
