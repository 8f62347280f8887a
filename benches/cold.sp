cold: whole circuit from 0 V output, harvester connected
* ---------------------------------------------------------------------------
* cold.sp: whole-circuit start from 0 V output
* ---------------------------------------------------------------------------
.include fixture.sp

.param vdd=0.3 vtest=1.8
.param vio=0 iload=0 vstart=0

* 1 uA at 1 V; a current source would pull vout below ground at rest
rload    vout   0      1meg

.ic v(pg)=0 v(pg_t)=0

.control
save v(vout) v(pg) v(xdut.clk) v(xdut.clkb) v(xdut.xosc.gb)
tran 0.02n 2u
meas tran vout_end_v find v(vout) at=2u
meas tran clk_pp_end_v pp v(xdut.clk) from=1.98u to=2u
meas tran gb_end_v find v(xdut.xosc.gb) at=2u
wrdata waves.txt v(vout) v(pg) v(xdut.clk) v(xdut.clkb)
.endc
.end
