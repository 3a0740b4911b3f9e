dc sweep of eleven points
* ===========================================================================
*  sweep11.cir            eleven-point dc sweep for the step limit
* ===========================================================================
v1 in 0 0
r1 in out 1k
r2 out 0 1k
.control
dc v1 0 1 0.1
let vend = v(out)[10]
print vend
.endc
.end
