* udtwin test deck: a resistor divider
v1 a 0 1.8
r1 a b 1k
r2 b 0 1k
.control
op
echo UDTWIN_POINT 0
quit
.endc
.end
