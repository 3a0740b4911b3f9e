rc low-pass with a crossing that never happens
* ===========================================================================
*  failed_meas.cir        planted error, failing .meas
* ===========================================================================
v1 in 0 pulse(0 1 1u 1n 1n 5u 10u)
r1 in out 1k
c1 out 0 1n
.tran 10n 20u
.meas tran tcross when v(out)=2
.meas tran vmax max v(out)
.end
