loaded: output at 300 mV delivering 2 uA
* ---------------------------------------------------------------------------
* loaded.sp: whole-circuit output at 300 mV and 2 uA
* ---------------------------------------------------------------------------
.include fixture.sp

.param vdd=0.3 vtest=1.8
.param vio=0 iload=2u vstart=1.40

* pump stages at their loaded levels
.include pumplevels.sp

.control
save v(vout) i(vgen) v(xdut.xosc.tail)
tran 0.01n 300n
wrdata waves.txt v(vout) i(vgen) v(xdut.xosc.tail)
.endc
.end
