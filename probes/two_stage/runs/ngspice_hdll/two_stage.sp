* two_stage probe (hdll): ramp -> u1 sky130_fd_sc_hdll__inv_8 -> n1 (C1) -> u2 sky130_fd_sc_hdll__nand3b_1 B (A_N=0, C=1) -> out (C2)
* template probes/two_stage/two_stage.sp.tmpl, filled by probes/two_stage/run_ngspice.py; @NAME@ are its fields
* input: straight full-swing ramps of s1*derate/0.6 = 3.333333e-10 s (s1 0.2 ns, derate 1), rising at 1.000000e-09 s, falling at 6.000000e-09 s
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
.temp 25
.param vdd=1.8
.include "/work/main/netlists/plain/hdll/inv_8.spice"
.include "/work/main/netlists/plain/hdll/nand3b_1.spice"
vvpwr vpwr 0 1.8
vvpb vpb 0 1.8
vvgnd vgnd 0 0
vvnb vnb 0 0
van an 0 0
vc c 0 1.8
vin in 0 pwl(0 0 1.000000e-09 0 1.333333e-09 1.8 6.000000e-09 1.8 6.333333e-09 0)
xu1 in vgnd vnb vpb vpwr n1 sky130_fd_sc_hdll__inv_8
xu2 an n1 c vgnd vnb vpb vpwr out sky130_fd_sc_hdll__nand3b_1
c1 n1 0 1.500000e-13
c2 out 0 5.000000e-15
.option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.8e-09
.control
set num_threads=1
save v(in) v(n1) v(out)
tran 1e-12 11e-9 0 1e-12
* input rises: u1 cell_fall (in 50 % -> n1 50 %), n1 fall 20-80 time, u2 cell_rise (n1 50 % -> out 50 %), out rise 20-80 time
meas tran in_rise_2080 trig v(in) val=0.36 rise=1 targ v(in) val=1.44 rise=1
meas tran u1_cell_fall trig v(in) val=0.9 rise=1 targ v(n1) val=0.9 fall=1
meas tran u1_fall_2080 trig v(n1) val=1.44 fall=1 targ v(n1) val=0.36 fall=1
meas tran u2_cell_rise trig v(n1) val=0.9 fall=1 targ v(out) val=0.9 rise=1
meas tran u2_rise_2080 trig v(out) val=0.36 rise=1 targ v(out) val=1.44 rise=1
* input falls: u1 cell_rise, n1 rise 20-80 time, u2 cell_fall, out fall 20-80 time
meas tran in_fall_2080 trig v(in) val=1.44 fall=1 targ v(in) val=0.36 fall=1
meas tran u1_cell_rise trig v(in) val=0.9 fall=1 targ v(n1) val=0.9 rise=1
meas tran u1_rise_2080 trig v(n1) val=0.36 rise=1 targ v(n1) val=1.44 rise=1
meas tran u2_cell_fall trig v(n1) val=0.9 rise=1 targ v(out) val=0.9 fall=1
meas tran u2_fall_2080 trig v(out) val=1.44 fall=1 targ v(out) val=0.36 fall=1
* Liberty transitions: the 20-80 time divided by slew_derate_from_library
let u1_fall_transition = u1_fall_2080 / 1
let u1_rise_transition = u1_rise_2080 / 1
let u2_rise_transition = u2_rise_2080 / 1
let u2_fall_transition = u2_fall_2080 / 1
print in_rise_2080 in_fall_2080 u1_cell_fall u1_fall_2080 u1_fall_transition u2_cell_rise u2_rise_2080 u2_rise_transition u1_cell_rise u1_rise_2080 u1_rise_transition u2_cell_fall u2_fall_2080 u2_fall_transition
quit
.endc
.end
