disabled: input current at 600 mV with en pulled low
* ---------------------------------------------------------------------------
* disabled.sp: input current with en pulled low
* ---------------------------------------------------------------------------
.include fixture.sp

.param vdd=0.6 vtest=1.8
.param vio=0 iload=0 vstart=0 renable=50

* The footer gate of the native path starts near its pumped level, because
* the ring and its pump at vin take a few microseconds to bring it there
* from the level that the lift capacitor gives at the supply step. The run
* therefore stands for a macro that has been disabled for that long. The
* settled level is about -0.27 V.
.ic v(xdut.xcold.ng)=-0.2

* vout held by the node, open in the first case
vhold    hold   0      1.5
rhold    hold   vout   1e12

.control
save v(vout) i(vgen) v(en) v(pg) v(xdut.xcold.ng)

* vout from 0 V. The start chain charges the 5 pF output from vin through
* its diodes for microseconds, so this case is not the disabled state.
tran 0.05n 300n
meas tran iin_zero_a avg i(vgen) from=250n to=300n
let iin_zero_ua = -iin_zero_a * 1e6
print iin_zero_ua

* vout at its disabled operating point, where the chain has charged it
op
let vout_rest = v(vout)
print vout_rest
alterparam vstart = $&vout_rest
reset
tran 0.05n 300n
meas tran iin_a avg i(vgen) from=250n to=300n
let iin_ua = -iin_a * 1e6
print iin_ua
meas tran vout_v avg v(vout) from=250n to=300n
meas tran en_v avg v(en) from=250n to=300n
meas tran ng_v avg v(xdut.xcold.ng) from=250n to=300n

* vout held at 1.5 V, so pg is high
alter rhold = 1k
tran 0.05n 300n
meas tran iin_held_a avg i(vgen) from=250n to=300n
let iin_held_ua = -iin_held_a * 1e6
print iin_held_ua
meas tran pg_held_v avg v(pg) from=250n to=300n
meas tran ng_held_v avg v(xdut.xcold.ng) from=250n to=300n
.endc
.end
