recover: brown-out below the falling threshold and the restart
* ---------------------------------------------------------------------------
* recover.sp: power-good lost to a load pulse and regained
* ---------------------------------------------------------------------------
.include fixture.sp

.param vdd=0.3 vtest=1.8
.param vio=0 iload=1u vstart=1.15

* pump stages at their levels, detector and hand-over as after power-good
.include pumplevels.sp
.ic v(pg)={vstart}

* The node's load pulse takes vout from 1.15 V to about 0.4 V, well below
* the falling threshold, against about 40 uA from the pump at 300 mV.
ipulse   vout   0      pulse(0 80u 50n 1n 1n 100n 1)

.control
save v(vout) v(pg) i(vgen)
tran 0.02n 1.2u
meas tran vout_min_v min v(vout) from=50n to=400n
meas tran t_fall when v(pg)=0.5 fall=1
let t_fall_ns = t_fall * 1e9
print t_fall_ns

* A run that never regains power-good prints no restart time.
let t_back = -1
meas tran t_back when v(pg)=0.5 rise=1 td=$&t_fall
if t_back > 0
  let t_restart_ns = (t_back - 152n) * 1e9
  print t_restart_ns
end
meas tran vout_end_v find v(vout) at=1.19u
wrdata waves.txt v(vout) v(pg) v(xdut.clk) v(xdut.clkb)
.endc
.end
