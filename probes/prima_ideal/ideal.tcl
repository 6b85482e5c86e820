# OpenSTA 3.1.0, `sta -no_init -no_splash -exit ideal.tcl` in probes/prima_ideal/.
# Environment: SLEW (ns), and SPEF (a file) or LOAD (pF on port y, no parasitics).
read_liberty ideal.lib
read_verilog ideal.v
link_design ideal
set_input_transition $env(SLEW) [get_ports a]
if {[info exists env(SPEF)]} {
  read_spef $env(SPEF)
  set mode spef
} else {
  set_load $env(LOAD) [get_ports y]
  set mode lumped
}
report_net -digits 6 y

# get_property prints six decimals of the command unit, so ps keeps the femtoseconds
set_cmd_units -time ps

foreach calc {dmp_ceff_elmore ccs_ceff prima} {
  set_delay_calculator $calc
  set edge [lindex [get_timing_edges -from u1/A -to u1/Y] 0]
  foreach rf {rise fall} {
    puts [format "RESULT %s %s %s delay_ps %s slew_ps %s" $mode $calc $rf \
      [get_property $edge delay_max_$rf] [get_property [get_pins u1/Y] slew_max_$rf]]
  }
  # report_dcalc under ccs_ceff ends sta 3.1.0 with a segmentation fault
  if {$calc != "ccs_ceff"} {
    report_dcalc -from [get_pins u1/A] -to [get_pins u1/Y] -digits 6
  }
}
