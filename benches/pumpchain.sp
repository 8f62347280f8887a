pumpchain: pump against three held outputs
* ---------------------------------------------------------------------------
* pumpchain.sp: whole pump at three held output voltages
* ---------------------------------------------------------------------------
* Each output is held by a source through 100 ohm. Every stage node starts on
* the straight line from vdd to the held voltage, and every boost node half
* its swing beyond its clamp level. Clock load is the in-phase part of the
* clock pin current, sum(i dv/dt) / sum(dv/dt^2), on the 1.12 V pump.
.param vdd    = 0.3
* The oscillator's swing budget is 1.6 vdd peak to peak (0.40 V at 250 mV),
* at the low end of its 1.3 to 1.6 GHz band.
.param clkpp  = {1.6*vdd}
.param freq   = 1.3e9
.param vlow   = 1.0
.param vmid   = 1.12
.param vhigh  = 1.40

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
.ic v(xpump1.xs1_flying_a)={vdd+0.5*(vlow-vdd)/6} v(xpump1.xs1_flying_b)={vdd+0.5*(vlow-vdd)/6}
+   v(xpump1.xs1_ngate_a)={vdd+2*(vlow-vdd)/6+0.45*clkpp} v(xpump1.xs1_ngate_b)={vdd+2*(vlow-vdd)/6+0.45*clkpp}
+   v(xpump1.xs1_pgate_a)={vdd-0.45*clkpp} v(xpump1.xs1_pgate_b)={vdd-0.45*clkpp}
+   v(xpump1.xs1_well_a)={vdd+1*(vlow-vdd)/6} v(xpump1.xs1_well_b)={vdd+1*(vlow-vdd)/6}
.ic v(xpump1.xs2_flying_a)={vdd+1*(vlow-vdd)/6+0.5*(vlow-vdd)/6} v(xpump1.xs2_flying_b)={vdd+1*(vlow-vdd)/6+0.5*(vlow-vdd)/6}
+   v(xpump1.xs2_ngate_a)={vdd+3*(vlow-vdd)/6+0.45*clkpp} v(xpump1.xs2_ngate_b)={vdd+3*(vlow-vdd)/6+0.45*clkpp}
+   v(xpump1.xs2_pgate_a)={vdd+1*(vlow-vdd)/6-0.45*clkpp} v(xpump1.xs2_pgate_b)={vdd+1*(vlow-vdd)/6-0.45*clkpp}
+   v(xpump1.xs2_well_a)={vdd+2*(vlow-vdd)/6} v(xpump1.xs2_well_b)={vdd+2*(vlow-vdd)/6}
.ic v(xpump1.xs3_flying_a)={vdd+2*(vlow-vdd)/6+0.5*(vlow-vdd)/6} v(xpump1.xs3_flying_b)={vdd+2*(vlow-vdd)/6+0.5*(vlow-vdd)/6}
+   v(xpump1.xs3_ngate_a)={vdd+4*(vlow-vdd)/6+0.45*clkpp} v(xpump1.xs3_ngate_b)={vdd+4*(vlow-vdd)/6+0.45*clkpp}
+   v(xpump1.xs3_pgate_a)={vdd+2*(vlow-vdd)/6-0.45*clkpp} v(xpump1.xs3_pgate_b)={vdd+2*(vlow-vdd)/6-0.45*clkpp}
+   v(xpump1.xs3_well_a)={vdd+3*(vlow-vdd)/6} v(xpump1.xs3_well_b)={vdd+3*(vlow-vdd)/6}
.ic v(xpump1.xs4_flying_a)={vdd+3*(vlow-vdd)/6+0.5*(vlow-vdd)/6} v(xpump1.xs4_flying_b)={vdd+3*(vlow-vdd)/6+0.5*(vlow-vdd)/6}
+   v(xpump1.xs4_ngate_a)={vdd+5*(vlow-vdd)/6+0.45*clkpp} v(xpump1.xs4_ngate_b)={vdd+5*(vlow-vdd)/6+0.45*clkpp}
+   v(xpump1.xs4_pgate_a)={vdd+3*(vlow-vdd)/6-0.45*clkpp} v(xpump1.xs4_pgate_b)={vdd+3*(vlow-vdd)/6-0.45*clkpp}
+   v(xpump1.xs4_well_a)={vdd+4*(vlow-vdd)/6} v(xpump1.xs4_well_b)={vdd+4*(vlow-vdd)/6}
.ic v(xpump1.xs5_flying_a)={vdd+4*(vlow-vdd)/6+0.5*(vlow-vdd)/6} v(xpump1.xs5_flying_b)={vdd+4*(vlow-vdd)/6+0.5*(vlow-vdd)/6}
+   v(xpump1.xs5_ngate_a)={vdd+6*(vlow-vdd)/6+0.45*clkpp} v(xpump1.xs5_ngate_b)={vdd+6*(vlow-vdd)/6+0.45*clkpp}
+   v(xpump1.xs5_pgate_a)={vdd+4*(vlow-vdd)/6-0.45*clkpp} v(xpump1.xs5_pgate_b)={vdd+4*(vlow-vdd)/6-0.45*clkpp}
+   v(xpump1.xs5_well_a)={vdd+5*(vlow-vdd)/6} v(xpump1.xs5_well_b)={vdd+5*(vlow-vdd)/6}
.ic v(xpump1.xs6_flying_a)={vdd+5*(vlow-vdd)/6+0.5*(vlow-vdd)/6} v(xpump1.xs6_flying_b)={vdd+5*(vlow-vdd)/6+0.5*(vlow-vdd)/6}
+   v(xpump1.xs6_ngate_a)={vdd+7*(vlow-vdd)/6+0.45*clkpp} v(xpump1.xs6_ngate_b)={vdd+7*(vlow-vdd)/6+0.45*clkpp}
+   v(xpump1.xs6_pgate_a)={vdd+5*(vlow-vdd)/6-0.45*clkpp} v(xpump1.xs6_pgate_b)={vdd+5*(vlow-vdd)/6-0.45*clkpp}
+   v(xpump1.xs6_well_a)={vdd+6*(vlow-vdd)/6} v(xpump1.xs6_well_b)={vdd+6*(vlow-vdd)/6}
.ic v(xpump1.xs7_flying_a)={vdd+6*(vlow-vdd)/6+0.5*(vlow-vdd)/6} v(xpump1.xs7_flying_b)={vdd+6*(vlow-vdd)/6+0.5*(vlow-vdd)/6}
+   v(xpump1.xs7_ngate_a)={vdd+7*(vlow-vdd)/6+0.45*clkpp} v(xpump1.xs7_ngate_b)={vdd+7*(vlow-vdd)/6+0.45*clkpp}
+   v(xpump1.xs7_pgate_a)={vdd+6*(vlow-vdd)/6-0.45*clkpp} v(xpump1.xs7_pgate_b)={vdd+6*(vlow-vdd)/6-0.45*clkpp}
+   v(xpump1.xs7_well_a)={vdd+7*(vlow-vdd)/6} v(xpump1.xs7_well_b)={vdd+7*(vlow-vdd)/6}
.ic v(xpump1.node1)={vdd+1*(vlow-vdd)/6} v(xpump1.node2)={vdd+2*(vlow-vdd)/6} v(xpump1.node3)={vdd+3*(vlow-vdd)/6} v(xpump1.node4)={vdd+4*(vlow-vdd)/6} v(xpump1.node5)={vdd+5*(vlow-vdd)/6}
.ic v(xpump1.topgate)={vdd+7*(vlow-vdd)/6}
.ic v(xpump2.xs1_flying_a)={vdd+0.5*(vmid-vdd)/6} v(xpump2.xs1_flying_b)={vdd+0.5*(vmid-vdd)/6}
+   v(xpump2.xs1_ngate_a)={vdd+2*(vmid-vdd)/6+0.45*clkpp} v(xpump2.xs1_ngate_b)={vdd+2*(vmid-vdd)/6+0.45*clkpp}
+   v(xpump2.xs1_pgate_a)={vdd-0.45*clkpp} v(xpump2.xs1_pgate_b)={vdd-0.45*clkpp}
+   v(xpump2.xs1_well_a)={vdd+1*(vmid-vdd)/6} v(xpump2.xs1_well_b)={vdd+1*(vmid-vdd)/6}
.ic v(xpump2.xs2_flying_a)={vdd+1*(vmid-vdd)/6+0.5*(vmid-vdd)/6} v(xpump2.xs2_flying_b)={vdd+1*(vmid-vdd)/6+0.5*(vmid-vdd)/6}
+   v(xpump2.xs2_ngate_a)={vdd+3*(vmid-vdd)/6+0.45*clkpp} v(xpump2.xs2_ngate_b)={vdd+3*(vmid-vdd)/6+0.45*clkpp}
+   v(xpump2.xs2_pgate_a)={vdd+1*(vmid-vdd)/6-0.45*clkpp} v(xpump2.xs2_pgate_b)={vdd+1*(vmid-vdd)/6-0.45*clkpp}
+   v(xpump2.xs2_well_a)={vdd+2*(vmid-vdd)/6} v(xpump2.xs2_well_b)={vdd+2*(vmid-vdd)/6}
.ic v(xpump2.xs3_flying_a)={vdd+2*(vmid-vdd)/6+0.5*(vmid-vdd)/6} v(xpump2.xs3_flying_b)={vdd+2*(vmid-vdd)/6+0.5*(vmid-vdd)/6}
+   v(xpump2.xs3_ngate_a)={vdd+4*(vmid-vdd)/6+0.45*clkpp} v(xpump2.xs3_ngate_b)={vdd+4*(vmid-vdd)/6+0.45*clkpp}
+   v(xpump2.xs3_pgate_a)={vdd+2*(vmid-vdd)/6-0.45*clkpp} v(xpump2.xs3_pgate_b)={vdd+2*(vmid-vdd)/6-0.45*clkpp}
+   v(xpump2.xs3_well_a)={vdd+3*(vmid-vdd)/6} v(xpump2.xs3_well_b)={vdd+3*(vmid-vdd)/6}
.ic v(xpump2.xs4_flying_a)={vdd+3*(vmid-vdd)/6+0.5*(vmid-vdd)/6} v(xpump2.xs4_flying_b)={vdd+3*(vmid-vdd)/6+0.5*(vmid-vdd)/6}
+   v(xpump2.xs4_ngate_a)={vdd+5*(vmid-vdd)/6+0.45*clkpp} v(xpump2.xs4_ngate_b)={vdd+5*(vmid-vdd)/6+0.45*clkpp}
+   v(xpump2.xs4_pgate_a)={vdd+3*(vmid-vdd)/6-0.45*clkpp} v(xpump2.xs4_pgate_b)={vdd+3*(vmid-vdd)/6-0.45*clkpp}
+   v(xpump2.xs4_well_a)={vdd+4*(vmid-vdd)/6} v(xpump2.xs4_well_b)={vdd+4*(vmid-vdd)/6}
.ic v(xpump2.xs5_flying_a)={vdd+4*(vmid-vdd)/6+0.5*(vmid-vdd)/6} v(xpump2.xs5_flying_b)={vdd+4*(vmid-vdd)/6+0.5*(vmid-vdd)/6}
+   v(xpump2.xs5_ngate_a)={vdd+6*(vmid-vdd)/6+0.45*clkpp} v(xpump2.xs5_ngate_b)={vdd+6*(vmid-vdd)/6+0.45*clkpp}
+   v(xpump2.xs5_pgate_a)={vdd+4*(vmid-vdd)/6-0.45*clkpp} v(xpump2.xs5_pgate_b)={vdd+4*(vmid-vdd)/6-0.45*clkpp}
+   v(xpump2.xs5_well_a)={vdd+5*(vmid-vdd)/6} v(xpump2.xs5_well_b)={vdd+5*(vmid-vdd)/6}
.ic v(xpump2.xs6_flying_a)={vdd+5*(vmid-vdd)/6+0.5*(vmid-vdd)/6} v(xpump2.xs6_flying_b)={vdd+5*(vmid-vdd)/6+0.5*(vmid-vdd)/6}
+   v(xpump2.xs6_ngate_a)={vdd+7*(vmid-vdd)/6+0.45*clkpp} v(xpump2.xs6_ngate_b)={vdd+7*(vmid-vdd)/6+0.45*clkpp}
+   v(xpump2.xs6_pgate_a)={vdd+5*(vmid-vdd)/6-0.45*clkpp} v(xpump2.xs6_pgate_b)={vdd+5*(vmid-vdd)/6-0.45*clkpp}
+   v(xpump2.xs6_well_a)={vdd+6*(vmid-vdd)/6} v(xpump2.xs6_well_b)={vdd+6*(vmid-vdd)/6}
.ic v(xpump2.xs7_flying_a)={vdd+6*(vmid-vdd)/6+0.5*(vmid-vdd)/6} v(xpump2.xs7_flying_b)={vdd+6*(vmid-vdd)/6+0.5*(vmid-vdd)/6}
+   v(xpump2.xs7_ngate_a)={vdd+7*(vmid-vdd)/6+0.45*clkpp} v(xpump2.xs7_ngate_b)={vdd+7*(vmid-vdd)/6+0.45*clkpp}
+   v(xpump2.xs7_pgate_a)={vdd+6*(vmid-vdd)/6-0.45*clkpp} v(xpump2.xs7_pgate_b)={vdd+6*(vmid-vdd)/6-0.45*clkpp}
+   v(xpump2.xs7_well_a)={vdd+7*(vmid-vdd)/6} v(xpump2.xs7_well_b)={vdd+7*(vmid-vdd)/6}
.ic v(xpump2.node1)={vdd+1*(vmid-vdd)/6} v(xpump2.node2)={vdd+2*(vmid-vdd)/6} v(xpump2.node3)={vdd+3*(vmid-vdd)/6} v(xpump2.node4)={vdd+4*(vmid-vdd)/6} v(xpump2.node5)={vdd+5*(vmid-vdd)/6}
.ic v(xpump2.topgate)={vdd+7*(vmid-vdd)/6}
.ic v(xpump3.xs1_flying_a)={vdd+0.5*(vhigh-vdd)/6} v(xpump3.xs1_flying_b)={vdd+0.5*(vhigh-vdd)/6}
+   v(xpump3.xs1_ngate_a)={vdd+2*(vhigh-vdd)/6+0.45*clkpp} v(xpump3.xs1_ngate_b)={vdd+2*(vhigh-vdd)/6+0.45*clkpp}
+   v(xpump3.xs1_pgate_a)={vdd-0.45*clkpp} v(xpump3.xs1_pgate_b)={vdd-0.45*clkpp}
+   v(xpump3.xs1_well_a)={vdd+1*(vhigh-vdd)/6} v(xpump3.xs1_well_b)={vdd+1*(vhigh-vdd)/6}
.ic v(xpump3.xs2_flying_a)={vdd+1*(vhigh-vdd)/6+0.5*(vhigh-vdd)/6} v(xpump3.xs2_flying_b)={vdd+1*(vhigh-vdd)/6+0.5*(vhigh-vdd)/6}
+   v(xpump3.xs2_ngate_a)={vdd+3*(vhigh-vdd)/6+0.45*clkpp} v(xpump3.xs2_ngate_b)={vdd+3*(vhigh-vdd)/6+0.45*clkpp}
+   v(xpump3.xs2_pgate_a)={vdd+1*(vhigh-vdd)/6-0.45*clkpp} v(xpump3.xs2_pgate_b)={vdd+1*(vhigh-vdd)/6-0.45*clkpp}
+   v(xpump3.xs2_well_a)={vdd+2*(vhigh-vdd)/6} v(xpump3.xs2_well_b)={vdd+2*(vhigh-vdd)/6}
.ic v(xpump3.xs3_flying_a)={vdd+2*(vhigh-vdd)/6+0.5*(vhigh-vdd)/6} v(xpump3.xs3_flying_b)={vdd+2*(vhigh-vdd)/6+0.5*(vhigh-vdd)/6}
+   v(xpump3.xs3_ngate_a)={vdd+4*(vhigh-vdd)/6+0.45*clkpp} v(xpump3.xs3_ngate_b)={vdd+4*(vhigh-vdd)/6+0.45*clkpp}
+   v(xpump3.xs3_pgate_a)={vdd+2*(vhigh-vdd)/6-0.45*clkpp} v(xpump3.xs3_pgate_b)={vdd+2*(vhigh-vdd)/6-0.45*clkpp}
+   v(xpump3.xs3_well_a)={vdd+3*(vhigh-vdd)/6} v(xpump3.xs3_well_b)={vdd+3*(vhigh-vdd)/6}
.ic v(xpump3.xs4_flying_a)={vdd+3*(vhigh-vdd)/6+0.5*(vhigh-vdd)/6} v(xpump3.xs4_flying_b)={vdd+3*(vhigh-vdd)/6+0.5*(vhigh-vdd)/6}
+   v(xpump3.xs4_ngate_a)={vdd+5*(vhigh-vdd)/6+0.45*clkpp} v(xpump3.xs4_ngate_b)={vdd+5*(vhigh-vdd)/6+0.45*clkpp}
+   v(xpump3.xs4_pgate_a)={vdd+3*(vhigh-vdd)/6-0.45*clkpp} v(xpump3.xs4_pgate_b)={vdd+3*(vhigh-vdd)/6-0.45*clkpp}
+   v(xpump3.xs4_well_a)={vdd+4*(vhigh-vdd)/6} v(xpump3.xs4_well_b)={vdd+4*(vhigh-vdd)/6}
.ic v(xpump3.xs5_flying_a)={vdd+4*(vhigh-vdd)/6+0.5*(vhigh-vdd)/6} v(xpump3.xs5_flying_b)={vdd+4*(vhigh-vdd)/6+0.5*(vhigh-vdd)/6}
+   v(xpump3.xs5_ngate_a)={vdd+6*(vhigh-vdd)/6+0.45*clkpp} v(xpump3.xs5_ngate_b)={vdd+6*(vhigh-vdd)/6+0.45*clkpp}
+   v(xpump3.xs5_pgate_a)={vdd+4*(vhigh-vdd)/6-0.45*clkpp} v(xpump3.xs5_pgate_b)={vdd+4*(vhigh-vdd)/6-0.45*clkpp}
+   v(xpump3.xs5_well_a)={vdd+5*(vhigh-vdd)/6} v(xpump3.xs5_well_b)={vdd+5*(vhigh-vdd)/6}
.ic v(xpump3.xs6_flying_a)={vdd+5*(vhigh-vdd)/6+0.5*(vhigh-vdd)/6} v(xpump3.xs6_flying_b)={vdd+5*(vhigh-vdd)/6+0.5*(vhigh-vdd)/6}
+   v(xpump3.xs6_ngate_a)={vdd+7*(vhigh-vdd)/6+0.45*clkpp} v(xpump3.xs6_ngate_b)={vdd+7*(vhigh-vdd)/6+0.45*clkpp}
+   v(xpump3.xs6_pgate_a)={vdd+5*(vhigh-vdd)/6-0.45*clkpp} v(xpump3.xs6_pgate_b)={vdd+5*(vhigh-vdd)/6-0.45*clkpp}
+   v(xpump3.xs6_well_a)={vdd+6*(vhigh-vdd)/6} v(xpump3.xs6_well_b)={vdd+6*(vhigh-vdd)/6}
.ic v(xpump3.xs7_flying_a)={vdd+6*(vhigh-vdd)/6+0.5*(vhigh-vdd)/6} v(xpump3.xs7_flying_b)={vdd+6*(vhigh-vdd)/6+0.5*(vhigh-vdd)/6}
+   v(xpump3.xs7_ngate_a)={vdd+7*(vhigh-vdd)/6+0.45*clkpp} v(xpump3.xs7_ngate_b)={vdd+7*(vhigh-vdd)/6+0.45*clkpp}
+   v(xpump3.xs7_pgate_a)={vdd+6*(vhigh-vdd)/6-0.45*clkpp} v(xpump3.xs7_pgate_b)={vdd+6*(vhigh-vdd)/6-0.45*clkpp}
+   v(xpump3.xs7_well_a)={vdd+7*(vhigh-vdd)/6} v(xpump3.xs7_well_b)={vdd+7*(vhigh-vdd)/6}
.ic v(xpump3.node1)={vdd+1*(vhigh-vdd)/6} v(xpump3.node2)={vdd+2*(vhigh-vdd)/6} v(xpump3.node3)={vdd+3*(vhigh-vdd)/6} v(xpump3.node4)={vdd+4*(vhigh-vdd)/6} v(xpump3.node5)={vdd+5*(vhigh-vdd)/6}
.ic v(xpump3.topgate)={vdd+7*(vhigh-vdd)/6}

.control
save i(vhold1) i(vhold2) i(vhold3) i(vsupply2) v(clk2) v(clkb2) v(clksrc2) v(clkbsrc2) v(xpump2.topgate) v(xpump2.xs6_ngate_a) v(xpump2.xs3_flying_a)
tran 5p 300n 0 10p
meas tran i1       avg i(vhold1)    from=250n to=300n
meas tran i2       avg i(vhold2)    from=250n to=300n
meas tran i3       avg i(vhold3)    from=250n to=300n
meas tran i2_early avg i(vhold2)    from=200n to=250n
meas tran isup     avg i(vsupply2)  from=250n to=300n

* clock load and drive power at the pump pins
let iclk   = (v(clksrc2) - v(clk2))/50
let iclkb  = (v(clkbsrc2) - v(clkb2))/50
let dclk   = deriv(v(clk2))
let dclkb  = deriv(v(clkb2))
let pclk   = v(clk2)*iclk + v(clkb2)*iclkb
let qclk   = iclk*dclk
let sclk   = dclk*dclk
let qclkb  = iclkb*dclkb
let sclkb  = dclkb*dclkb
meas tran qa    integ qclk   from=250n to=300n
meas tran sa    integ sclk   from=250n to=300n
meas tran qb    integ qclkb  from=250n to=300n
meas tran sb    integ sclkb  from=250n to=300n
meas tran pdrv  avg   pclk   from=250n to=300n
meas tran top        avg v(xpump2.topgate)       from=290n to=300n
meas tran gate_low   min v(xpump2.xs6_ngate_a)   from=290n to=300n
meas tran gate_high  max v(xpump2.xs6_ngate_a)   from=290n to=300n
meas tran fly_low    min v(xpump2.xs3_flying_a)  from=290n to=300n
meas tran fly_high   max v(xpump2.xs3_flying_a)  from=290n to=300n

let i_1v00_ua   = i1*1e6
let i_1v12_ua   = i2*1e6
let i_1v40_ua   = i3*1e6
let i_1v12_early_ua = i2_early*1e6
let i_in_1v12_ua = -isup*1e6
let c_clk_pf    = qa/sa*1e12
let c_clkb_pf   = qb/sb*1e12
let p_clock_uw  = pdrv*1e6
echo "i_1v00_ua = $&i_1v00_ua"
echo "i_1v12_ua = $&i_1v12_ua"
echo "i_1v40_ua = $&i_1v40_ua"
echo "i_1v12_early_ua = $&i_1v12_early_ua"
echo "i_in_1v12_ua = $&i_in_1v12_ua"
echo "c_clk_pf = $&c_clk_pf"
echo "c_clkb_pf = $&c_clkb_pf"
echo "p_clock_uw = $&p_clock_uw"
echo "topgate_v = $&top"
echo "gate6_low_v = $&gate_low"
echo "gate6_high_v = $&gate_high"
echo "flying3_low_v = $&fly_low"
echo "flying3_high_v = $&fly_high"
.endc
.end
