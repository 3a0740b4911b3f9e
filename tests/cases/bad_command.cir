control section with a command ngspice does not have
* ===========================================================================
*  bad_command.cir        planted error, unknown control command
* ===========================================================================
v1 in 0 1
r1 in 0 1k
.control
op
frobnicate v(in)
let vin = v(in)
print vin
.endc
.end
