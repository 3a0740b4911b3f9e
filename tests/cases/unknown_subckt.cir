instance of a subcircuit that is not defined
* ===========================================================================
*  unknown_subckt.cir     planted error, undefined subcircuit
* ===========================================================================
v1 in 0 1
x1 in 0 nothere
r1 in 0 1k
.control
op
print v(in)
.endc
.end
