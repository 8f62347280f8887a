modes: supply and mode sequences across the two domains
* ---------------------------------------------------------------------------
* modes.sp: supply and mode sequences
* ---------------------------------------------------------------------------
.include fixture.sp

.param vdd=0.3 vtest=1.8
.param iload=1u vstart=1.2 rio=1e12 rtst=1e12
.param tio=100n thand=230n ttest=150n

* tester supply on at 100 ns, test mode from 150 to 220 ns
vseqio   ioseq  0      pwl(0 0 {tio} 0 {tio+1n} {vtest})
rseqio   ioseq  vddio  50
vseqtst  tstseq 0      pwl(0 0 {ttest} 0 {ttest+1n} {vtest} {ttest+70n} {vtest} {ttest+71n} 0)
rseqtst  tstseq test   50

* node pulls en low at 230 ns
vhand    hand   0      pwl(0 0 {thand} 0 {thand+1n} 1)
shand    en     0      hand 0 handover
.model handover sw(vt=0.5 vh=0.1 ron=50 roff=1e12)

.control
save v(vout) v(pg) v(pg_t) v(vddio) v(xdut.clk) v(xdut.xosc.fg) i(vseqio) i(vseqtst)

* vout up: tester off, then on, test toggled, hand-over
tran 0.01n 300n
meas tran pgt_off_v max v(pg_t) from=10n to=95n
meas tran iio_off_a avg i(vseqio) from=50n to=95n
let iio_off_na = -iio_off_a * 1e9
print iio_off_na
meas tran pgt_on_v avg v(pg_t) from=120n to=145n
meas tran itest_a avg i(vseqtst) from=200n to=218n
let itest_ua = -itest_a * 1e6
print itest_ua
meas tran clk_pp_run_v pp v(xdut.clk) from=210n to=228n

* vout at 0 V, tester on: pg_t must stay low. Test stays low through the
* run, so the current read is that outside test mode.
alterparam vstart = 0
alterparam kick = 0
alterparam tio = 2n
alterparam thand = 2n
alterparam ttest = 1u
reset
tran 0.05n 300n
meas tran vio_end find v(vddio) at=300n
let vio_on = 0.9 * vio_end
meas tran t_io_on when v(vddio)=$&vio_on rise=1
meas tran pgt_powerup_v max v(pg_t) from=0 to=$&t_io_on
meas tran pgt_cold_v max v(pg_t) from=$&t_io_on to=300n
meas tran iio_cold_a avg i(vseqio) from=200n to=300n
let iio_cold_na = -iio_cold_a * 1e9
print iio_cold_na

* hand-over: en pulled low at 20 ns, the oscillator must stop
alterparam vstart = 1.2
alterparam kick = 0.01
alterparam tio = 100n
alterparam thand = 20n
alterparam ttest = 150n
reset
tran 0.05n 2u
meas tran fg_off_v find v(xdut.xosc.fg) at=2u
meas tran clk_pp_off_v pp v(xdut.clk) from=1.9u to=2u
* A driver that has not stopped within the run prints no stop time. A
* failed meas keeps the value set before it.
let t_fg_low = -1
meas tran t_fg_low when v(xdut.xosc.fg)=0.5 fall=1
if t_fg_low > 0
  let t_stop_ns = (t_fg_low - 20n) * 1e9
  print t_stop_ns
end
.endc
.end
