rc low-pass step with a dot measurement
* ===========================================================================
*  rc_step.cir            rc step measured with .meas
* ===========================================================================
v1 in 0 pulse(0 1 1u 1n 1n 5u 10u)
r1 in out 1k
c1 out 0 1n
.tran 10n 20u
.meas tran vmax max v(out)
.end
