disabled: input current at 600 mV with en pulled low
* ---------------------------------------------------------------------------
* disabled.sp: input current with en pulled low
* ---------------------------------------------------------------------------
.include fixture.sp

.param vdd=0.6 vtest=1.8
.param vio=0 iload=0 vstart=0 renable=50

* The footer gate of the native path starts near its pumped level, as it is
* after a hand-over with pg high, because from 0 V the pump takes about 1 us
* to bring it there. Its settled level is about -0.27 V.
.ic v(xdut.xcold.ng)=-0.2

.control
save v(vout) i(vgen) v(en)
tran 0.05n 300n
meas tran iin_a avg i(vgen) from=250n to=300n
let iin_ua = -iin_a * 1e6
print iin_ua
meas tran en_v avg v(en) from=250n to=300n
.endc
.end
