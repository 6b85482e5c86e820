# OpenSTA: write_path_spice of the worst path to each path end of the mapped test design, once for
# each edge at its start; udtwin path sets lib, netlist, top, report, folder, subckts, models, power
# and ground before sourcing this, and may name the ports to run from and to in `named`
source [file join [file dirname [info script]] design.tcl]

# the output loads, which the decks leave out
foreach port [all_outputs] {
  puts "PORT [get_full_name $port] [sta::port_ext_pin_cap $port max]"
}

# the pins are kept, not the path ends: OpenSTA frees the paths it found on its next search
set ends {}
if {[info exists named]} {
  foreach pair $named {
    lappend ends [list [get_ports [lindex $pair 0]] [get_ports [lindex $pair 1]]]
  }
} else {
  foreach end [find_timing_paths -path_delay max -group_path_count 1000 -endpoint_path_count 1] {
    lappend ends [list [get_property $end startpoint] [get_property $end endpoint]]
  }
}

set n 0
foreach pair $ends {
  lassign $pair start stop
  foreach edge {rise fall} {
    incr n
    set path_args [list -${edge}_from $start -to $stop -path_delay max]
    set found [eval find_timing_paths $path_args]
    if {[llength $found] != 1} {
      puts "NOPATH $n $edge [get_full_name $start] [get_full_name $stop] [llength $found]"
      continue
    }
    puts "PATH $n $edge [get_full_name $start] [get_full_name $stop] p${n}_1.sp"

    # each pin of the path with its edge, arrival (s) and slew (ns)
    set previous ""
    foreach point [get_property [lindex $found 0] points] {
      set pin [get_property $point pin]
      set rf [expr {[$point edge] eq "^" ? "rise" : [$point edge] eq "v" ? "fall" : "none"}]
      if {[get_property $pin is_port]} {
        set cell "-"
      } else {
        set cell [get_property [get_cells -of_objects $pin] ref_name]
      }
      puts "POINT $n [get_full_name $pin] $rf [$point arrival] [get_property $pin slew_max_$rf] $cell"

      # every timing arc between two pins of one instance, with its when and delays (ns)
      if {$previous ne "" && $cell ne "-"} {
        foreach arc [get_timing_edges -from $previous -to $pin] {
          set when [$arc cond]
          if {$when eq ""} { set when "-" }
          puts "ARC $n [get_full_name $previous] [get_full_name $pin] [$arc role] [$arc sense] $when\
            [get_property $arc delay_max_rise] [get_property $arc delay_max_fall]"
        }
      }
      set previous $pin
    }

    write_path_spice -path_args $path_args -spice_file [file join $folder p$n] \
      -lib_subckt_file $subckts -model_file $models -power $power -ground $ground -simulator ngspice
  }
}
puts "PATHS END $n"
