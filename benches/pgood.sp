pgood: rising and falling threshold and quiescent current
* ---------------------------------------------------------------------------
* pgood.sp: detector thresholds on a slow vout ramp
* ---------------------------------------------------------------------------

.include ../spice/pgood.spice
.include ../spice/lshift.spice

* ---------------------------------------------------------------------------
* Sources
* ---------------------------------------------------------------------------
* 65 mV/us, slowed to 10 mV/us across both thresholds, where the reading
* stays within 8 mV of ramps at a half and a quarter of that speed (a
* 65 mV/us ramp read 15 mV high), with a 2 us hold at 0.90 V for the
* quiescent current
vvout   vsrc  0  pwl(0 0  0.2u 0  13.2u 0.845  18.7u 0.9  20.7u 0.9  45.7u 1.15  46.7u 1.3
+                  48.7u 1.3  50.2u 1.05  75.2u 0.8  87.5u 0)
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
tran 10n 87.7u 0 20n
meas tran iq_mean avg i(vvout) from=19.7u to=20.7u
let iq_ua = -iq_mean*1e6
print iq_ua
wrdata waves.txt v(vout) v(pg)
.endc

.end
