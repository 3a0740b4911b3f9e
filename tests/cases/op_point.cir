direct operating point of one kit device
* ===========================================================================
*  op_point.cir           operating point to check a table point
* ===========================================================================
{models}
.temp {temp}
vg g 0 {vg}
vd d 0 {vd}
vb b 0 {vb}
XM1 d g 0 b {device} w={width}u l={length}u ng={fingers}
.control
op
let id_op = abs(i(vd))
let gm_op = @n.xm1.n{device}[gm]
let vdss_op = @n.xm1.n{device}[vdss]
print id_op gm_op vdss_op
.endc
.end
