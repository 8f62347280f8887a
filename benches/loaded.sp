loaded: output at 300 mV delivering 2 uA
* ---------------------------------------------------------------------------
* loaded.sp: whole-circuit output at 300 mV and 2 uA
* ---------------------------------------------------------------------------
.include fixture.sp

.param vdd=0.3 vtest=1.8
.param vio=0 iload=2u vstart=1.40

* start at the running state, pg free
.include hold.sp
* released at 1 us; the tran line below saves from there
.param thold=1u
.param gholdpg=0

.control
save v(vout) i(vgen) v(xdut.xosc.tail)
* saved from thold, then 300 ns
tran 0.01n 1.3u 1u
wrdata waves.txt v(vout) i(vgen) v(xdut.xosc.tail)
.endc
.end
