# receiver_use probe: OpenSTA 3.1.0, `sta -no_init -no_splash -exit receiver_use.tcl` in
# probes/receiver_use/, with LIB (a Liberty file), KIT (hd or hdll) and VERILOG (the design for KIT)
read_liberty $env(LIB)
read_verilog $env(VERILOG)
link_design receiver_use
set_case_analysis 0 [get_ports an]
set_case_analysis 1 [get_ports c]
set_input_transition 0.2 [get_ports in]
set_load 0.02 [get_ports out]
read_spef n1.spef

proc arc_delay {from to rf} {
  set e [lindex [get_timing_edges -from $from -to $to] 0]
  return [get_property $e delay_max_$rf]
}

foreach calc {dmp_ceff_elmore ccs_ceff prima arnoldi} {
  set_delay_calculator $calc
  # input rises: n1 falls and out rises; input falls: n1 rises and out falls
  foreach {in_rf n1_rf out_rf} {rise fall rise  fall rise fall} {
    puts [format "RESULT %s %s in_%s u1_%s %.6f u2/A_slew %.6f u2_%s %.6f out_slew %.6f" $env(KIT) $calc $in_rf \
      $n1_rf [arc_delay u1/B u1/Y $n1_rf] [get_property [get_pins u2/A] slew_max_$n1_rf] \
      $out_rf [arc_delay u2/A u2/Y $out_rf] [get_property [get_pins u2/Y] slew_max_$out_rf]]
  }
}
