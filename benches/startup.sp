startup: power-good delay from 50 mV below the rising threshold
* ---------------------------------------------------------------------------
* startup.sp: whole-circuit power-good delay
* ---------------------------------------------------------------------------
.include fixture.sp

.param vdd=0.3 vtest=1.8
.param vio={vtest} iload=1u vstart=0.95 rforce=1e12

* threshold run only: vout forced from 0 V, so that a false high shows as a
* low threshold, and at 10 mV/us from 0.8 V, so that the detector's delay
* doesn't read as a higher threshold
vforce   force  0      pwl(0 0 13u 0.80 48u 1.15)
rforce   force  vout   {rforce}

.ic v(pg)=0 v(pg_t)=0

* start of the macro at its running state
.include hold.sp
* released at 1 us; the tran line below saves from there
.param thold=1u

.control
save v(vout) v(pg) v(pg_t) v(vddio)

* rising threshold, oscillator held off, hold open
alterparam ghold = 0
reset
alter rforce = 1
alter renable = 50
tran 5n 48u
wrdata threshold.txt v(vout) v(pg)
meas tran vth_rise_v find v(vout) when v(pg)=0.5 rise=1
let vstart_new = vth_rise_v - 0.05
alterparam vstart = $&vstart_new
alterparam ghold = 1
reset

* start-up from 50 mV below it, after the hold; the waves begin at the release
alter rforce = 1e12
alter renable = 1e12
* saved from thold, then 300 ns
tran 0.01n 1.3u 1u
wrdata waves.txt v(vout) v(pg) v(pg_t) v(vddio)
.endc
.end
