* two_stage probe (@KIT@): ramp -> u1 @LIB@__inv_8 -> n1 (C1) -> u2 @LIB@__nand3b_1 B (A_N=0, C=1) -> out (C2)
* template probes/two_stage/two_stage.sp.tmpl, filled by probes/two_stage/run_ngspice.py; @NAME@ are its fields
* input: straight full-swing ramps of s1*derate/0.6 = @TRAMP@ s (s1 @S1@ ns, derate @DERATE@), rising at @T_RISE@ s, falling at @T_FALL@ s
@MODEL_LINES@
.temp 25
.param vdd=1.8
.include "@NET_INV@"
.include "@NET_NAND@"
vvpwr vpwr 0 1.8
vvpb vpb 0 1.8
vvgnd vgnd 0 0
vvnb vnb 0 0
van an 0 0
vc c 0 1.8
vin in 0 pwl(0 0 @T_RISE@ 0 @T_RISE_END@ 1.8 @T_FALL@ 1.8 @T_FALL_END@ 0)
xu1 in vgnd vnb vpb vpwr n1 @LIB@__inv_8
xu2 an n1 c vgnd vnb vpb vpwr out @LIB@__nand3b_1
c1 n1 0 @C1@
c2 out 0 @C2@
.option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.8e-09
.control
set num_threads=1
save v(in) v(n1) v(out)
tran @TSTEP@ @TSTOP@ 0 @TMAX@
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
let u1_fall_transition = u1_fall_2080 / @DERATE@
let u1_rise_transition = u1_rise_2080 / @DERATE@
let u2_rise_transition = u2_rise_2080 / @DERATE@
let u2_fall_transition = u2_fall_2080 / @DERATE@
print in_rise_2080 in_fall_2080 u1_cell_fall u1_fall_2080 u1_fall_transition u2_cell_rise u2_rise_2080 u2_rise_transition u1_cell_rise u1_rise_2080 u1_rise_transition u2_cell_fall u2_fall_2080 u2_fall_transition
quit
.endc
.end
