* z_load probe (hdll, case b): ramp -> A of sky130_fd_sc_hdll__ebufn_2 (TE_B = 0) -> Z with 5.007532e-15 F outside the cell
* template probes/z_load/z_load.sp.tmpl, filled by probes/z_load/run_ngspice.py; @NAME@ are its fields
* input: straight full-swing ramps of s*derate/0.6 = 1.666667e-10 s (s 0.1 ns, derate 1), rising at 1.000000e-09 s, falling at 4.000000e-09 s
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt/specialized_cells.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice
.option seed=1
.temp 25
.param vdd=1.8
.include "/work/main/netlists/plain/hdll/ebufn_2.spice"
vvpwr vpwr 0 1.8
vvpb vpb 0 1.8
vvgnd vgnd 0 0
vvnb vnb 0 0
vte_b te_b 0 0
va a 0 pwl(0 0 1.000000e-09 0 1.166667e-09 1.8 4.000000e-09 1.8 4.166667e-09 0)
xu1 a te_b vgnd vnb vpb vpwr z sky130_fd_sc_hdll__ebufn_2
cz z 0 5.007532e-15
.option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.8e-09
.control
set num_threads=1
save v(a) v(z)
tran 1e-12 7e-9 0 1e-12
* A rises: cell_rise (A 50 % -> Z 50 %) and Z's rise 20-80 time
meas tran in_rise_2080 trig v(a) val=0.36 rise=1 targ v(a) val=1.44 rise=1
meas tran cell_rise trig v(a) val=0.9 rise=1 targ v(z) val=0.9 rise=1
meas tran rise_2080 trig v(z) val=0.36 rise=1 targ v(z) val=1.44 rise=1
* A falls: cell_fall and Z's fall 20-80 time
meas tran in_fall_2080 trig v(a) val=1.44 fall=1 targ v(a) val=0.36 fall=1
meas tran cell_fall trig v(a) val=0.9 fall=1 targ v(z) val=0.9 fall=1
meas tran fall_2080 trig v(z) val=1.44 fall=1 targ v(z) val=0.36 fall=1
* Liberty transitions: the 20-80 time divided by slew_derate_from_library
let rise_transition = rise_2080 / 1
let fall_transition = fall_2080 / 1
print in_rise_2080 in_fall_2080 cell_rise rise_2080 rise_transition cell_fall fall_2080 fall_transition
quit
.endc
.end
