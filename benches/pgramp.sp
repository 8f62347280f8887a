pgramp: detector trip on vout ramps from rest
* ---------------------------------------------------------------------------
* pgramp.sp: power-good trip on vout ramps from rest
* ---------------------------------------------------------------------------

.include ../spice/pgood.spice

* ---------------------------------------------------------------------------
* Sources
* ---------------------------------------------------------------------------
* The threshold run starts from the operating point at 0.80 V and ramps at
* 10 mV/us, so every node is settled. The ramps from rest start with every
* node at 0 V (uic) and leave 0 V at tstart.
.param vstart = 0.80
.param vstop  = 1.20
.param tstart = 10n
.param trise  = 40u

vvout   vsrc  0  pwl(0 {vstart}  {tstart} {vstart}  {tstart + trise} {vstop})
rvout   vsrc  vout  10

* ---------------------------------------------------------------------------
* Detector and its load
* ---------------------------------------------------------------------------
xdet    vout  pg  0  pgood
cpg     pg    0   5f

* pg starts low in the threshold run
.ic v(pg) = 0

.control
save v(vout) v(pg)

* rising threshold, settled
tran 10n 40.1u 0 20n
meas tran t_rise when v(pg) = 0.5 rise=1
meas tran vth_v find v(vout) at=t_rise
print vth_v
set v_th = $&vth_v

* 1.5 mV/ns from rest
alterparam vstart = 0
alterparam vstop = 1.8
alterparam tstart = 100n
alterparam trise = 1.2u
reset
tran 0.5n 1.4u 0 1n uic
meas tran t_cross when v(vout) = $v_th rise=1
meas tran t_fast when v(pg) = 0.5 rise=1
meas tran vtrip_fast_v find v(vout) at=t_fast
let delay_ns = (t_fast - t_cross) * 1e9
print vtrip_fast_v delay_ns

* 0.2 mV/ns from rest
alterparam vstop = 1.4
alterparam trise = 7u
reset
tran 1n 7.2u 0 2n uic
meas tran t_slow when v(pg) = 0.5 rise=1
meas tran vtrip_slow_v find v(vout) at=t_slow
print vtrip_slow_v
.endc

.end
