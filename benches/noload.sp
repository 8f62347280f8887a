noload: highest output at 600 mV with no load
* ---------------------------------------------------------------------------
* noload.sp: whole-circuit output at 600 mV, no load
* ---------------------------------------------------------------------------
.include fixture.sp

.param vdd=0.6 vtest=1.8
.param vio=0 iload=0 vstart=1.95

* start at the running state, pg free
.include hold.sp
* released at 1 us; the tran line below saves from there
.param thold=1u
.param gholdpg=0

.control
save v(vout)
* saved from thold, then 300 ns
tran 0.01n 1.3u 1u
wrdata waves.txt v(vout)
.endc
.end
