* receiver_shape probe: a ramp through a resistor into the real receiver pin and into two-segment capacitors
$models
.option seed=1
.temp $temp
.include "$netlist"
$supplies
* the real receiver, its side inputs held, its output at the load
vsrc_real src_real 0 pwl($pwl)
rdrv_real src_real pin_real $ohm
xdut $ports $cell
$sides
cload yout 0 $cext
$models_c
.option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.8e-09
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran $step $stop 0 $tmax
wrdata pin.txt $vectors
quit
.endc
.end
