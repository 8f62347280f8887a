pgood: rising and falling threshold and quiescent current
* ---------------------------------------------------------------------------
* pgood.sp: detector thresholds on a slow vout ramp
* ---------------------------------------------------------------------------

.include ../spice/pgood.spice
.include ../spice/lshift.spice

* ---------------------------------------------------------------------------
* Sources
* ---------------------------------------------------------------------------
* 65 mV/us ramp with a 2 us hold at 0.90 V for the quiescent current
vvout   vsrc  0  pwl(0 0  0.2u 0  14.046u 0.9  16.046u 0.9  22.2u 1.3  24.2u 1.3  44.2u 0)
rvout   vsrc  vout  1k

vvddio  vdsrc 0  {vtest}
rvddio  vdsrc vddio  50

* ---------------------------------------------------------------------------
* Detector and its load
* ---------------------------------------------------------------------------
xdet    vout  pg  0            pgood
xshift  vout  pg  vddio  pg_t  0  lshift

.control
save v(vout) v(pg) i(vvout)
tran 10n 44.4u 0 20n
meas tran iq_mean avg i(vvout) from=15.046u to=16.046u
let iq_ua = -iq_mean*1e6
print iq_ua
wrdata waves.txt v(vout) v(pg)
.endc

.end
