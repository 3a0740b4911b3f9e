print of a node that does not exist
* ===========================================================================
*  missing_vector.cir     planted error, missing vector
* ===========================================================================
v1 in 0 1
r1 in 0 1k
.control
op
let vx = v(nothere)
print vx
.endc
.end
