# OpenSTA: the SDF of the mapped test design (step write), or each listed path timed at each start edge
# without and then with that SDF (step time); udtwin sdf sets lib, netlist, top, report, sdf, step and,
# for step time, paths before sourcing this
source [file join [file dirname [info script]] design.tcl]

if {$step == "write"} {
  write_sdf -no_timestamp -no_version -digits 4 $sdf
  return
}

# udtwin_paths: one {id start {pins through} end} a path
source $paths

proc report_listed {tag} {
  global udtwin_paths
  foreach path $udtwin_paths {
    lassign $path id start throughs end
    foreach edge {rise fall} {
      set spec [list -${edge}_from $start -to $end -path_delay max -digits 6]
      foreach pin $throughs {
        lappend spec -through $pin
      }
      puts "udtwin_path $tag $id $edge"
      report_checks {*}$spec
    }
  }
}

report_listed without
read_sdf $sdf
report_listed with
