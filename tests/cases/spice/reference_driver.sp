* udtwin test: the reference driver (a ramp through a resistor) into a linear and a two-segment capacitor
* the two-segment capacitor holds c_lo below vdd/2 and c_hi above it, as the receiver replay builds it
.option seed=1
.param vdd=1.8
vsrc src 0 pwl(0 0 ${t0} 0 ${t1} 1.8 1 1.8)
rlin src lin ${ohm}
clin lin 0 ${c_lin}
rseg src seg ${ohm}
bhalf_lo rlo 0 v = max(v(seg), 0.9)
bhalf_hi rhi 0 v = min(v(seg), 0.9)
cseg_lo seg rlo ${c_lo}
cseg_hi seg rhi ${c_hi}
.option noinit klu method=gear reltol=1e-4 chgtol=1e-16 trtol=0.15 abstol=1e-12
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran ${step} ${stop} 0 ${step}
wrdata reference_driver.txt v(lin) v(seg)
quit
.endc
.end
