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
wrdata waves.txt v(vout)
.endc
.end
