pgstart: detector bias after a fast vout ramp
* ---------------------------------------------------------------------------
* pgstart.sp: start-up of the detector from 0 V
* ---------------------------------------------------------------------------

.include ../spice/pgood.spice
.include ../spice/lshift.spice

* ---------------------------------------------------------------------------
* Sources
* ---------------------------------------------------------------------------
* The dc value serves the operating point, the ramp the transient
vvout   vsrc  0  dc 1.3  pwl(0 0  0.1u 0  1.4u 1.3)
rvout   vsrc  vout  1k

vvddio  vdsrc 0  {vtest}
rvddio  vdsrc vddio  50

* ---------------------------------------------------------------------------
* Detector and its load
* ---------------------------------------------------------------------------
xdet    vout  pg  0            pgood
xshift  vout  pg  vddio  pg_t  0  lshift

.control
* Bias is read as the drop across ra, so the resistor corner cancels
op
let bias_op = v(xdet.nt) - v(xdet.na)
save v(vout) v(pg) v(xdet.nt) v(xdet.na)
tran 1n 3u 0 5n
let drop = v(xdet.nt) - v(xdet.na)
meas tran bias_end find drop at=2.95u
let start_ratio = bias_end / op1.bias_op
print start_ratio
wrdata waves.txt v(vout) v(pg)
.endc

.end
