* z_load probe (@KIT@, case @CASE@): ramp -> A of @LIB@__ebufn_2 (TE_B = 0) -> Z with @CLOAD@ F outside the cell
* template probes/z_load/z_load.sp.tmpl, filled by probes/z_load/run_ngspice.py; @NAME@ are its fields
* input: straight full-swing ramps of s*derate/0.6 = @TRAMP@ s (s @S@ ns, derate @DERATE@), rising at @T_RISE@ s, falling at @T_FALL@ s
@MODEL_LINES@
.option seed=1
.temp 25
.param vdd=1.8
.include "@NETLIST@"
vvpwr vpwr 0 1.8
vvpb vpb 0 1.8
vvgnd vgnd 0 0
vvnb vnb 0 0
vte_b te_b 0 0
va a 0 pwl(0 0 @T_RISE@ 0 @T_RISE_END@ 1.8 @T_FALL@ 1.8 @T_FALL_END@ 0)
xu1 a te_b vgnd vnb vpb vpwr z @LIB@__ebufn_2
cz z 0 @CLOAD@
.option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.8e-09
.control
set num_threads=1
save v(a) v(z)
tran @TSTEP@ @TSTOP@ 0 @TMAX@
* A rises: cell_rise (A 50 % -> Z 50 %) and Z's rise 20-80 time
meas tran in_rise_2080 trig v(a) val=0.36 rise=1 targ v(a) val=1.44 rise=1
meas tran cell_rise trig v(a) val=0.9 rise=1 targ v(z) val=0.9 rise=1
meas tran rise_2080 trig v(z) val=0.36 rise=1 targ v(z) val=1.44 rise=1
* A falls: cell_fall and Z's fall 20-80 time
meas tran in_fall_2080 trig v(a) val=1.44 fall=1 targ v(a) val=0.36 fall=1
meas tran cell_fall trig v(a) val=0.9 fall=1 targ v(z) val=0.9 fall=1
meas tran fall_2080 trig v(z) val=1.44 fall=1 targ v(z) val=0.36 fall=1
* Liberty transitions: the 20-80 time divided by slew_derate_from_library
let rise_transition = rise_2080 / @DERATE@
let fall_transition = fall_2080 / @DERATE@
print in_rise_2080 in_fall_2080 cell_rise rise_2080 rise_transition cell_fall fall_2080 fall_transition
quit
.endc
.end
