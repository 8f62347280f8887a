loaded: output at 300 mV delivering 2 uA
* ---------------------------------------------------------------------------
* loaded.sp: whole-circuit output at 300 mV and 2 uA
* ---------------------------------------------------------------------------
.include fixture.sp

.param vdd=0.3 vtest=1.8
.param vio=0 iload=2u vstart=1.40

* start at the running state, pg free
.include hold.sp
* released at 1 us; the tran line below saves from there
.param thold=1u
.param gholdpg=0

* gb and en start at their DC levels with vout at vstart, which are their
* running levels: gb's feed is 6 Mohm, so a start that moves them takes
* several microseconds to settle. A kick about the fixture's common level
* pulls the tank's drains, and through the cross-coupling capacitors the
* gates and gb, some 30 mV down at once (design notes, section 4.49). Runs
* of 200 ns find the drains' running mean, each kicked about the mean that
* the one before found, since a run whose kick is off leaves gb low and the
* drains high; the measured run kicks the tank about the last mean.

.control
save v(vout) i(vgen) v(xdut.xosc.tail) v(xdut.clk) v(xdut.clkb) v(xdut.gb) v(en)
repeat 2
tran 0.01n 200n 100n
meas tran clk_mean avg v(xdut.clk) from=100n to=200n
meas tran clkb_mean avg v(xdut.clkb) from=100n to=200n
let vtank_run = (clk_mean + clkb_mean) / 2
print vtank_run
alterparam vtank = $&vtank_run
reset
end
* saved from thold, then 300 ns
tran 0.01n 1.3u 1u
wrdata waves.txt v(vout) i(vgen) v(xdut.xosc.tail) v(xdut.clk) v(xdut.clkb) v(xdut.gb) v(en)
.endc
.end
