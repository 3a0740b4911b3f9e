resistor divider, 1.2 V over 3k and 1k
* ===========================================================================
*  divider.cir            resistor divider read through the runner
* ===========================================================================
v1 in 0 1.2
r1 in out 3k
r2 out 0 1k
.control
op
let vout = v(out)
let iin = -i(v1)
print vout iin
.endc
.end
