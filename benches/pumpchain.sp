pumpchain: six-stage pump against held outputs
* ---------------------------------------------------------------------------
* pumpchain.sp: whole pump at three held output voltages
* ---------------------------------------------------------------------------
* Each output is held by a source through 100 ohm, and every stage node
* starts on the straight line from vdd to the held voltage. The boost nodes
* start where the operating point puts them, as in a real start. Clock load
* is the in-phase part of the clock pin current, sum(i dv/dt) / sum(dv/dt^2).
.param vdd    = 0.3
* The whole circuit gives clocks of about 0.56 V peak to peak at 300 mV
* (tt), here 0.55 V behind 50 ohm.
.param clkpp  = 0.55
.param freq   = 1.6e9
.param vlow   = 1.0
.param vmid   = 1.4
.param vhigh  = 1.45

.include ../spice/pump.spice

* ---------------------------------------------------------------------------
* Three pumps with their own supplies and clocks
* ---------------------------------------------------------------------------
vsupply1  supply1   0         {vdd}
rsupply1  supply1   in1       10
vclk1     clksrc1   0         sin({vdd} {clkpp/2} {freq} 0 0 0)
rclk1     clksrc1   clk1      50
vclkb1    clkbsrc1  0         sin({vdd} {clkpp/2} {freq} 0 0 180)
rclkb1    clkbsrc1  clkb1     50
xpump1    in1       clk1      clkb1     out1      0         pump
vhold1    hold1     0         {vlow}
rhold1    out1      hold1     100

vsupply2  supply2   0         {vdd}
rsupply2  supply2   in2       10
vclk2     clksrc2   0         sin({vdd} {clkpp/2} {freq} 0 0 0)
rclk2     clksrc2   clk2      50
vclkb2    clkbsrc2  0         sin({vdd} {clkpp/2} {freq} 0 0 180)
rclkb2    clkbsrc2  clkb2     50
xpump2    in2       clk2      clkb2     out2      0         pump
vhold2    hold2     0         {vmid}
rhold2    out2      hold2     100

vsupply3  supply3   0         {vdd}
rsupply3  supply3   in3       10
vclk3     clksrc3   0         sin({vdd} {clkpp/2} {freq} 0 0 0)
rclk3     clksrc3   clk3      50
vclkb3    clkbsrc3  0         sin({vdd} {clkpp/2} {freq} 0 0 180)
rclkb3    clkbsrc3  clkb3     50
xpump3    in3       clk3      clkb3     out3      0         pump
vhold3    hold3     0         {vhigh}
rhold3    out3      hold3     100

* ---------------------------------------------------------------------------
* Start near the operating point
* ---------------------------------------------------------------------------
.ic v(xpump1.node1)={vdd+1*(vlow-vdd)/6}  v(xpump1.node2)={vdd+2*(vlow-vdd)/6}
+   v(xpump1.node3)={vdd+3*(vlow-vdd)/6}  v(xpump1.node4)={vdd+4*(vlow-vdd)/6}
+   v(xpump1.node5)={vdd+5*(vlow-vdd)/6}  v(out1)={vlow}
.ic v(xpump2.node1)={vdd+1*(vmid-vdd)/6}  v(xpump2.node2)={vdd+2*(vmid-vdd)/6}
+   v(xpump2.node3)={vdd+3*(vmid-vdd)/6}  v(xpump2.node4)={vdd+4*(vmid-vdd)/6}
+   v(xpump2.node5)={vdd+5*(vmid-vdd)/6}  v(out2)={vmid}
.ic v(xpump3.node1)={vdd+1*(vhigh-vdd)/6} v(xpump3.node2)={vdd+2*(vhigh-vdd)/6}
+   v(xpump3.node3)={vdd+3*(vhigh-vdd)/6} v(xpump3.node4)={vdd+4*(vhigh-vdd)/6}
+   v(xpump3.node5)={vdd+5*(vhigh-vdd)/6} v(out3)={vhigh}

.control
save i(vhold1) i(vhold2) i(vhold3) i(vsupply3) v(clk3) v(clkb3) i(vclk3) i(vclkb3) v(clksrc3) v(clkbsrc3) v(xpump3.boost6_a) v(xpump3.node3) v(xpump3.flying3_a)
tran 5p 300n 0 10p
meas tran i1       avg i(vhold1)    from=250n to=300n
meas tran i2       avg i(vhold2)    from=250n to=300n
meas tran i3       avg i(vhold3)    from=250n to=300n
meas tran i3_early avg i(vhold3)    from=200n to=250n
meas tran isup     avg i(vsupply3)  from=250n to=300n

* clock load and drive power at the pump pins
let iclk   = (v(clksrc3) - v(clk3))/50
let iclkb  = (v(clkbsrc3) - v(clkb3))/50
let dclk   = deriv(v(clk3))
let dclkb  = deriv(v(clkb3))
let pclk   = v(clk3)*iclk + v(clkb3)*iclkb
let qclk   = iclk*dclk
let sclk   = dclk*dclk
let qclkb  = iclkb*dclkb
let sclkb  = dclkb*dclkb
meas tran qa    integ qclk   from=250n to=300n
meas tran sa    integ sclk   from=250n to=300n
meas tran qb    integ qclkb  from=250n to=300n
meas tran sb    integ sclkb  from=250n to=300n
meas tran pdrv  avg   pclk   from=250n to=300n
meas tran boost_low  min v(xpump3.boost6_a)   from=290n to=300n
meas tran boost_high max v(xpump3.boost6_a)   from=290n to=300n
meas tran fly_low    min v(xpump3.flying3_a)  from=290n to=300n
meas tran fly_high   max v(xpump3.flying3_a)  from=290n to=300n
meas tran node3      avg v(xpump3.node3)      from=290n to=300n

let i_1v00_ua   = i1*1e6
let i_1v40_ua   = i2*1e6
let i_1v45_ua   = i3*1e6
let i_1v45_early_ua = i3_early*1e6
let i_in_ua     = -isup*1e6
let c_clk_pf    = qa/sa*1e12
let c_clkb_pf   = qb/sb*1e12
let p_clock_uw  = pdrv*1e6
echo "i_1v00_ua = $&i_1v00_ua"
echo "i_1v40_ua = $&i_1v40_ua"
echo "i_1v45_ua = $&i_1v45_ua"
echo "i_1v45_early_ua = $&i_1v45_early_ua"
echo "i_in_1v45_ua = $&i_in_ua"
echo "c_clk_pf = $&c_clk_pf"
echo "c_clkb_pf = $&c_clkb_pf"
echo "p_clock_uw = $&p_clock_uw"
echo "boost_low_v = $&boost_low"
echo "boost_high_v = $&boost_high"
echo "flying3_low_v = $&fly_low"
echo "flying3_high_v = $&fly_high"
echo "node3_v = $&node3"
.endc
.end
