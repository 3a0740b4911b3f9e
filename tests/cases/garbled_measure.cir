measurement printed without a number
* ===========================================================================
*  garbled_measure.cir    measurement printed without a number
* ===========================================================================
v1 in 0 1
r1 in 0 1k
.control
op
echo "vout = abc"
.endc
.end
