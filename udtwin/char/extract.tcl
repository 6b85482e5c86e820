# udtwin extract: one kit cell's layout to an ngspice subckt, run by Magic in batch as
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc udtwin/char/extract.tcl
# with UDTWIN_CELL, UDTWIN_LAYOUT (.mag or .gds), UDTWIN_SCHEMATIC (the kit's CDL), UDTWIN_WORK
# (folder for the .ext files) and UDTWIN_OUT (the netlist) in the environment.
set cell $::env(UDTWIN_CELL)
set layout $::env(UDTWIN_LAYOUT)

# layout
if {[file extension $layout] eq ".gds"} {
    gds read $layout
} else {
    load $layout
}

# the schematic is read after the layout: read before it, a GDS cell loses input ports
readspice $::env(UDTWIN_SCHEMATIC)
load $cell

# device junctions and capacitance, no resistance
file mkdir $::env(UDTWIN_WORK)
extract path $::env(UDTWIN_WORK)
extract do capacitance
extract do coupling
extract no resistance
extract all

# ext2spice lvs sets cthresh to infinity, so the capacitance is turned back on after it
ext2spice lvs
ext2spice cthresh 0
ext2spice -p $::env(UDTWIN_WORK) -o $::env(UDTWIN_OUT)
quit -noprompt
