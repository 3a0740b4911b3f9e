resistor to a node with no dc path
* ===========================================================================
*  floating_node.cir      planted error, node without dc path
* ===========================================================================
v1 in 0 1
r1 in 0 1k
r2 in mid 1k
c1 mid top 1p
.control
op
let vin = v(in)
print vin
.endc
.end
