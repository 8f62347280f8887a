tester: start with en released after the supply is up
* ---------------------------------------------------------------------------
* tester.sp: start from 0 V with en released after vin
* ---------------------------------------------------------------------------
.include fixture.sp

.param vdd=0.3 vtest=1.8
.param vio=0 iload=0 vstart=0 kick=0

* release 400 ns after the supply step, long enough for the ring of the
* cold-start cell to pump the footer gate below ground
.param trelease=400n
.csparam trelease={trelease}

rload    vout   0      1meg

* The tester's pull-down on en is a 50 ohm switch, outside the macro
vhold    hold   0      pwl(0 1 {trelease} 1 {trelease+1n} 0)
shold    en     0      hold  0  enhold
.model enhold sw(vt=0.5 vh=0.1 ron=50 roff=1e12)

* tank noise as in bench cold
.ic v(xdut.clk)=0 v(xdut.clkb)=0
inoise   xdut.clk xdut.clkb dc 0 trrandom(2 20p 0 0.47u 0)
.ic v(pg)=0 v(pg_t)=0

.control
save v(vout) v(pg) v(en) i(vgen) v(xdut.clk) v(xdut.clkb) v(xdut.gb) v(xdut.xcold.ng)
tran 0.02n 1.9u 0 0.02n uic

meas tran ng_release_v find v(xdut.xcold.ng) at=$&trelease
meas tran iin_held_a avg i(vgen) from=300n to=400n
let iin_held_ua = -iin_held_a * 1e6
print iin_held_ua

* A run that never reaches power-good prints no time to it
let t_pg = -1
meas tran t_pg when v(pg)=0.5 rise=1
if t_pg > 0
  let t_pg_ns = (t_pg - trelease) * 1e9
  print t_pg_ns
end
meas tran ipeak_a min i(vgen) from=5n to=1.9u
let iin_peak_ma = -ipeak_a * 1e3
print iin_peak_ma
meas tran vout_end_v find v(vout) at=1.89u
wrdata waves.txt v(vout) v(pg) v(xdut.clk) v(xdut.clkb)
.endc
.end
