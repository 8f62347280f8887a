noload: highest output at 600 mV with no load
* ---------------------------------------------------------------------------
* noload.sp: whole-circuit output at 600 mV, no load
* ---------------------------------------------------------------------------
.include fixture.sp

.param vdd=0.6 vtest=1.8
.param vio=0 iload=0 vstart=1.95

* pump stages at their levels
.include pumplevels.sp

.control
save v(vout)
tran 0.01n 300n
meas tran vout_max_v max v(vout) from=250n to=300n
meas tran vout_end_v find v(vout) at=300n
.endc
.end
