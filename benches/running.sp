running: output kept at 250 mV for 6 us after power-good
* ---------------------------------------------------------------------------
* running.sp: the macro left running at 250 mV after power-good
* ---------------------------------------------------------------------------
* en (the oscillator's p-well behind the strap), the footer driver and the
* native footer gate move over microseconds after power-good, so the run
* goes on 6 us past the release.
.include fixture.sp

.param vdd=0.25 vtest=1.8
.param vio=0 iload=1u vstart=0.95 rforce=1e12

* threshold run only: vout forced from 0 V, then at 10 mV/us from 0.8 V
vforce   force  0      pwl(0 0 13u 0.80 48u 1.15)
rforce   force  vout   {rforce}

.ic v(pg)=0

* start of the macro at its running state
.include hold.sp
* released at 1 us; the tran line below saves from there
.param thold=1u

.control
save v(vout) v(pg) v(en) v(xdut.xosc.fg) v(xdut.xosc.hold) v(xdut.gb) v(xdut.xcold.ng)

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

* from 50 mV below it, after the hold; saved from thold, then 6 us on a
* 0.1 ns grid. Steps of at most 25 ps, against 10 ps in the other benches,
* take 2.3 times less time: over 300 ns (tt, 70 C) vout agreed within
* 0.3 mV and pg within 0.4 ns.
alter rforce = 1e12
alter renable = 1e12
tran 0.1n 7u 1u 0.025n
linearize v(vout) v(pg) v(en) v(xdut.xosc.fg) v(xdut.xosc.hold) v(xdut.gb) v(xdut.xcold.ng)
wrdata waves.txt v(vout) v(pg) v(en) v(xdut.xosc.fg) v(xdut.xosc.hold) v(xdut.gb) v(xdut.xcold.ng)
.endc
.end
