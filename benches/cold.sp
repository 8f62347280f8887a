cold: whole circuit from 0 V output, harvester connected at t = 0
* ---------------------------------------------------------------------------
* cold.sp: whole-circuit start from 0 V output
* ---------------------------------------------------------------------------
.include fixture.sp

.param vdd=0.3 vtest=1.8
.param vio=0 iload=0 vstart=0 kick=0

* 1 uA at 1 V; a current source would pull vout below ground at rest
rload    vout   0      1meg

* The run starts from rest (uic), so en rises through the strap. The tank
* noise is the density of bench oscstart, 3.0 pA/rtHz, placed on the macro's
* own drain nodes, in steps of 20 ps to halve the run time
* (sigma = 3.0 pA x sqrt(1 / 40 ps)).
.ic v(xdut.clk)=0 v(xdut.clkb)=0
inoise   xdut.clk xdut.clkb dc 0 trrandom(2 20p 0 0.47u 0)
.ic v(pg)=0 v(pg_t)=0

.control
save v(vout) v(pg) v(en) i(vgen) v(xdut.clk) v(xdut.clkb) v(xdut.gb)
* half again the 1 us of a cold start, because the extracted core runs slowly
tran 0.02n 1.5u 0 0.02n uic

* A run that never reaches power-good prints no time to it. A failed meas
* keeps the value set before it.
let t_pg = -1
meas tran t_pg when v(pg)=0.5 rise=1
if t_pg > 0
  let t_pg_ns = t_pg * 1e9
  print t_pg_ns
  meas tran gb_handover_v find v(xdut.gb) when v(pg)=0.5 rise=1
  let t_after = t_pg + 200n
  meas tran vout_after_v find v(vout) at=$&t_after
end
* the first nanoseconds charge the input node from rest
meas tran ipeak_a min i(vgen) from=5n to=1.5u
let iin_peak_ma = -ipeak_a * 1e3
print iin_peak_ma
meas tran en_end find v(en) at=1.49u
let en_rise = 0.9 * en_end
meas tran t_en when v(en)=$&en_rise rise=1
let t_en_ns = t_en * 1e9
print t_en_ns
meas tran clk_pp_v pp v(xdut.clk) from=1.48u to=1.5u
meas tran vout_end_v find v(vout) at=1.49u
wrdata waves.txt v(vout) v(pg) v(xdut.clk) v(xdut.clkb)
.endc
.end
