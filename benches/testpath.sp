testpath: divider current, ratio error and isolation
* ---------------------------------------------------------------------------
* testpath.sp: test divider in and out of test mode
* ---------------------------------------------------------------------------

.include ../spice/testpath.spice

.param vset = 1.95
.param vdio = {vtest}
.param rdio = 50
.param vtst = {vtest}

* ---------------------------------------------------------------------------
* Sources
* ---------------------------------------------------------------------------
* vout and vddio rise from 0 V, test follows, so the shifter starts cold
vvout   vsrc   0  pwl(0 0  1u {vset})
rvout   vsrc   vout  100

vvddio  vdsrc  0  pwl(0 0  1u {vdio})
rvddio  vdsrc  vddio  {rdio}
rvdleak vddio  0  1e12

vtest   tsrc   0  pwl(0 0  1.2u 0  1.201u {vtst})
rtest   tsrc   test  50

* ---------------------------------------------------------------------------
* Test path and pad load
* ---------------------------------------------------------------------------
xtp     vout  vddio  test  atest  0  testpath
rload   atest 0  1g
cload   atest 0  10p
* a meter on the pad, absent but in its own case below
.param rmeter = 1e15
rmeter  atest 0  {rmeter}

.control
save v(vout) v(atest) i(vvout)

* test mode at 1.95 V, 120 us settles 10 pF through the tap
tran 50n 120u 0 200n
meas tran itest avg i(vvout) from=110u to=120u
meas tran va find v(atest) at=120u
meas tran vo find v(vout) at=120u
let idiv_ua = -itest*1e6
let error_pct = abs(va/(vo/4) - 1)*100
print idiv_ua error_pct

* test mode at 1.0 V
alterparam vset = 1.0
reset
tran 50n 120u 0 200n
meas tran va find v(atest) at=120u
meas tran vo find v(vout) at=120u
let error_pct = abs(va/(vo/4) - 1)*100
print error_pct
set va_fixture = "$&va"

* test mode at 1.0 V with a meter of 10 Mohm on the pad. The pad's source
* resistance follows from the two readings, with the fixture's 1 Gohm in
* parallel with the meter.
alterparam rmeter = 10e6
reset
tran 50n 120u 0 200n
meas tran vm find v(atest) at=120u
let meter_low_pct = (1 - vm/$va_fixture)*100
let atest_rsrc_mohm = ($va_fixture/vm - 1) * (10 * 1000 / 1010)
print meter_low_pct atest_rsrc_mohm

* outside test mode, vddio at 0 V
alterparam rmeter = 1e15
alterparam vset = 1.95
alterparam vdio = 0
alterparam vtst = 0
reset
tran 50n 20u 0 200n
meas tran iz avg i(vvout) from=15u to=20u
let ioff_na = -iz*1e9
print ioff_na

* outside test mode, vddio open
alterparam rdio = 1e12
reset
tran 50n 20u 0 200n
meas tran io avg i(vvout) from=15u to=20u
let ioff_na = -io*1e9
print ioff_na
.endc

.end
