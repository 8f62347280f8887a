noload: highest output at 600 mV with no load
* ---------------------------------------------------------------------------
* noload.sp: whole-circuit output at 600 mV, no load
* ---------------------------------------------------------------------------
.include fixture.sp

.param vdd=0.6 vtest=1.8
.param vio=0 iload=0 vstart=1.95

* start at the running state, pg free
.include hold.sp
.param gholdpg=0

.control
save v(vout)
* 1 us of hold (thold), then 300 ns from the release
tran 0.01n 1.3u 1u
wrdata waves.txt v(vout)
.endc
.end
