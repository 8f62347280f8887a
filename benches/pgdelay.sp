pgdelay: detector delay on a 0.2 mV/ns ramp and on a 100 mV step
* ---------------------------------------------------------------------------
* pgdelay.sp: power-good delay from 50 mV below threshold
* ---------------------------------------------------------------------------

.include ../spice/pgood.spice
.include ../spice/lshift.spice

* ---------------------------------------------------------------------------
* Sources
* ---------------------------------------------------------------------------
* First run: a 10 mV/us ramp from 0.80 V finds the rising threshold. A
* faster ramp reads it high by the detector's delay, which hides delay here.
* Later runs start at vstart and move to vstop over trise from t = 10 ns.
.param vstart = 0.80
.param vstop  = 1.20
.param trise  = 40u

vvout   vsrc  0  pwl(0 {vstart}  10n {vstart}  {10n + trise} {vstop})
rvout   vsrc  vout  1k

vvddio  vdsrc 0  {vtest}
rvddio  vdsrc vddio  50

* ---------------------------------------------------------------------------
* Detector and its load
* ---------------------------------------------------------------------------
xdet    vout  pg  0            pgood
xshift  vout  pg  vddio  pg_t  0  lshift

* Inside the hysteresis band either state solves the operating point
.ic v(pg) = 0

.control
save v(vout) v(pg)

* rising threshold on the slow ramp
tran 10n 40.1u 0 20n
let half = v(vout) / 2
meas tran t_rise when v(pg) = half rise=1
meas tran vth_ramp_v find v(vout) at=t_rise
print vth_ramp_v
let start = vth_ramp_v - 0.05
let stop_ramp = vth_ramp_v + 0.15
let stop_step = vth_ramp_v + 0.05
set v_start = $&start
set v_ramp = $&stop_ramp
set v_step = $&stop_step
set v_th = $&vth_ramp_v

* 0.2 mV/ns ramp through the threshold
alterparam vstart = $v_start
alterparam vstop = $v_ramp
alterparam trise = 1u
reset
tran 0.5n 1.01u 0 1n
let half = v(vout) / 2
meas tran pg_start_v find v(pg) at=0
meas tran t_cross when v(vout) = $v_th rise=1
meas tran t_pg when v(pg) = half rise=1
let delay_ramp_ns = (t_pg - t_cross) * 1e9
print pg_start_v delay_ramp_ns

* 100 mV step in 1 ns through 1 kohm
alterparam vstop = $v_step
alterparam trise = 1n
reset
tran 0.5n 1.01u 0 1n
let half = v(vout) / 2
meas tran t_pg_step when v(pg) = half rise=1
let delay_step_ns = (t_pg_step - 10n) * 1e9
print delay_step_ns
.endc

.end
