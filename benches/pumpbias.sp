pumpbias: worst junction forward bias in the pump at 600 mV
* ---------------------------------------------------------------------------
* pumpbias.sp: junction forward bias of the pump at 600 mV
* ---------------------------------------------------------------------------
* Two pumps from 600 mV clocks, one held near the clamp level and one
* loaded down to 1.2 V. Every p to n junction of every stage is read as its
* p side less its n side over the last 50 ns, and the worst is printed.
.param vdd    = 0.6
* full oscillator swing at the top of the input range
.param clkpp  = {2*vdd-0.03}
.param freq   = 1.6e9
.param vhigh  = 1.90
.param vlow   = 1.20

.include ../spice/pump.spice

* ---------------------------------------------------------------------------
* Pumps near the clamp level and under load
* ---------------------------------------------------------------------------
vsupply1  supply1   0         {vdd}
rsupply1  supply1   in1       10
vclk1     clksrc1   0         sin({vdd} {clkpp/2} {freq} 0 0 0)
rclk1     clksrc1   clk1      50
vclkb1    clkbsrc1  0         sin({vdd} {clkpp/2} {freq} 0 0 180)
rclkb1    clkbsrc1  clkb1     50
xpump1    in1       clk1      clkb1     out1      0         pump
vhold1    hold1     0         {vhigh}
rhold1    out1      hold1     100

vsupply2  supply2   0         {vdd}
rsupply2  supply2   in2       10
vclk2     clksrc2   0         sin({vdd} {clkpp/2} {freq} 0 0 0)
rclk2     clksrc2   clk2      50
vclkb2    clkbsrc2  0         sin({vdd} {clkpp/2} {freq} 0 0 180)
rclkb2    clkbsrc2  clkb2     50
xpump2    in2       clk2      clkb2     out2      0         pump
vhold2    hold2     0         {vlow}
rhold2    out2      hold2     100

* ---------------------------------------------------------------------------
* Start near the operating point
* ---------------------------------------------------------------------------
.ic v(xpump1.xs1.flying_a)={vdd+0.5*(vhigh-vdd)/6} v(xpump1.xs1.flying_b)={vdd+0.5*(vhigh-vdd)/6}
+   v(xpump1.xs1.ngate_a)={vdd+2*(vhigh-vdd)/6+0.45*clkpp} v(xpump1.xs1.ngate_b)={vdd+2*(vhigh-vdd)/6+0.45*clkpp}
+   v(xpump1.xs1.pgate_a)={vdd-0.45*clkpp} v(xpump1.xs1.pgate_b)={vdd-0.45*clkpp}
+   v(xpump1.xs1.well_a)={vdd+1*(vhigh-vdd)/6} v(xpump1.xs1.well_b)={vdd+1*(vhigh-vdd)/6}
.ic v(xpump1.xs2.flying_a)={vdd+1*(vhigh-vdd)/6+0.5*(vhigh-vdd)/6} v(xpump1.xs2.flying_b)={vdd+1*(vhigh-vdd)/6+0.5*(vhigh-vdd)/6}
+   v(xpump1.xs2.ngate_a)={vdd+3*(vhigh-vdd)/6+0.45*clkpp} v(xpump1.xs2.ngate_b)={vdd+3*(vhigh-vdd)/6+0.45*clkpp}
+   v(xpump1.xs2.pgate_a)={vdd+1*(vhigh-vdd)/6-0.45*clkpp} v(xpump1.xs2.pgate_b)={vdd+1*(vhigh-vdd)/6-0.45*clkpp}
+   v(xpump1.xs2.well_a)={vdd+2*(vhigh-vdd)/6} v(xpump1.xs2.well_b)={vdd+2*(vhigh-vdd)/6}
.ic v(xpump1.xs3.flying_a)={vdd+2*(vhigh-vdd)/6+0.5*(vhigh-vdd)/6} v(xpump1.xs3.flying_b)={vdd+2*(vhigh-vdd)/6+0.5*(vhigh-vdd)/6}
+   v(xpump1.xs3.ngate_a)={vdd+4*(vhigh-vdd)/6+0.45*clkpp} v(xpump1.xs3.ngate_b)={vdd+4*(vhigh-vdd)/6+0.45*clkpp}
+   v(xpump1.xs3.pgate_a)={vdd+2*(vhigh-vdd)/6-0.45*clkpp} v(xpump1.xs3.pgate_b)={vdd+2*(vhigh-vdd)/6-0.45*clkpp}
+   v(xpump1.xs3.well_a)={vdd+3*(vhigh-vdd)/6} v(xpump1.xs3.well_b)={vdd+3*(vhigh-vdd)/6}
.ic v(xpump1.xs4.flying_a)={vdd+3*(vhigh-vdd)/6+0.5*(vhigh-vdd)/6} v(xpump1.xs4.flying_b)={vdd+3*(vhigh-vdd)/6+0.5*(vhigh-vdd)/6}
+   v(xpump1.xs4.ngate_a)={vdd+5*(vhigh-vdd)/6+0.45*clkpp} v(xpump1.xs4.ngate_b)={vdd+5*(vhigh-vdd)/6+0.45*clkpp}
+   v(xpump1.xs4.pgate_a)={vdd+3*(vhigh-vdd)/6-0.45*clkpp} v(xpump1.xs4.pgate_b)={vdd+3*(vhigh-vdd)/6-0.45*clkpp}
+   v(xpump1.xs4.well_a)={vdd+4*(vhigh-vdd)/6} v(xpump1.xs4.well_b)={vdd+4*(vhigh-vdd)/6}
.ic v(xpump1.xs5.flying_a)={vdd+4*(vhigh-vdd)/6+0.5*(vhigh-vdd)/6} v(xpump1.xs5.flying_b)={vdd+4*(vhigh-vdd)/6+0.5*(vhigh-vdd)/6}
+   v(xpump1.xs5.ngate_a)={vdd+6*(vhigh-vdd)/6+0.45*clkpp} v(xpump1.xs5.ngate_b)={vdd+6*(vhigh-vdd)/6+0.45*clkpp}
+   v(xpump1.xs5.pgate_a)={vdd+4*(vhigh-vdd)/6-0.45*clkpp} v(xpump1.xs5.pgate_b)={vdd+4*(vhigh-vdd)/6-0.45*clkpp}
+   v(xpump1.xs5.well_a)={vdd+5*(vhigh-vdd)/6} v(xpump1.xs5.well_b)={vdd+5*(vhigh-vdd)/6}
.ic v(xpump1.xs6.flying_a)={vdd+5*(vhigh-vdd)/6+0.5*(vhigh-vdd)/6} v(xpump1.xs6.flying_b)={vdd+5*(vhigh-vdd)/6+0.5*(vhigh-vdd)/6}
+   v(xpump1.xs6.ngate_a)={vdd+7*(vhigh-vdd)/6+0.45*clkpp} v(xpump1.xs6.ngate_b)={vdd+7*(vhigh-vdd)/6+0.45*clkpp}
+   v(xpump1.xs6.pgate_a)={vdd+5*(vhigh-vdd)/6-0.45*clkpp} v(xpump1.xs6.pgate_b)={vdd+5*(vhigh-vdd)/6-0.45*clkpp}
+   v(xpump1.xs6.well_a)={vdd+6*(vhigh-vdd)/6} v(xpump1.xs6.well_b)={vdd+6*(vhigh-vdd)/6}
.ic v(xpump1.xs7.flying_a)={vdd+6*(vhigh-vdd)/6+0.5*(vhigh-vdd)/6} v(xpump1.xs7.flying_b)={vdd+6*(vhigh-vdd)/6+0.5*(vhigh-vdd)/6}
+   v(xpump1.xs7.ngate_a)={vdd+7*(vhigh-vdd)/6+0.45*clkpp} v(xpump1.xs7.ngate_b)={vdd+7*(vhigh-vdd)/6+0.45*clkpp}
+   v(xpump1.xs7.pgate_a)={vdd+6*(vhigh-vdd)/6-0.45*clkpp} v(xpump1.xs7.pgate_b)={vdd+6*(vhigh-vdd)/6-0.45*clkpp}
+   v(xpump1.xs7.well_a)={vdd+7*(vhigh-vdd)/6} v(xpump1.xs7.well_b)={vdd+7*(vhigh-vdd)/6}
.ic v(xpump1.node1)={vdd+1*(vhigh-vdd)/6} v(xpump1.node2)={vdd+2*(vhigh-vdd)/6} v(xpump1.node3)={vdd+3*(vhigh-vdd)/6} v(xpump1.node4)={vdd+4*(vhigh-vdd)/6} v(xpump1.node5)={vdd+5*(vhigh-vdd)/6}
.ic v(xpump1.topgate)={vdd+7*(vhigh-vdd)/6}
.ic v(xpump2.xs1.flying_a)={vdd+0.5*(vlow-vdd)/6} v(xpump2.xs1.flying_b)={vdd+0.5*(vlow-vdd)/6}
+   v(xpump2.xs1.ngate_a)={vdd+2*(vlow-vdd)/6+0.45*clkpp} v(xpump2.xs1.ngate_b)={vdd+2*(vlow-vdd)/6+0.45*clkpp}
+   v(xpump2.xs1.pgate_a)={vdd-0.45*clkpp} v(xpump2.xs1.pgate_b)={vdd-0.45*clkpp}
+   v(xpump2.xs1.well_a)={vdd+1*(vlow-vdd)/6} v(xpump2.xs1.well_b)={vdd+1*(vlow-vdd)/6}
.ic v(xpump2.xs2.flying_a)={vdd+1*(vlow-vdd)/6+0.5*(vlow-vdd)/6} v(xpump2.xs2.flying_b)={vdd+1*(vlow-vdd)/6+0.5*(vlow-vdd)/6}
+   v(xpump2.xs2.ngate_a)={vdd+3*(vlow-vdd)/6+0.45*clkpp} v(xpump2.xs2.ngate_b)={vdd+3*(vlow-vdd)/6+0.45*clkpp}
+   v(xpump2.xs2.pgate_a)={vdd+1*(vlow-vdd)/6-0.45*clkpp} v(xpump2.xs2.pgate_b)={vdd+1*(vlow-vdd)/6-0.45*clkpp}
+   v(xpump2.xs2.well_a)={vdd+2*(vlow-vdd)/6} v(xpump2.xs2.well_b)={vdd+2*(vlow-vdd)/6}
.ic v(xpump2.xs3.flying_a)={vdd+2*(vlow-vdd)/6+0.5*(vlow-vdd)/6} v(xpump2.xs3.flying_b)={vdd+2*(vlow-vdd)/6+0.5*(vlow-vdd)/6}
+   v(xpump2.xs3.ngate_a)={vdd+4*(vlow-vdd)/6+0.45*clkpp} v(xpump2.xs3.ngate_b)={vdd+4*(vlow-vdd)/6+0.45*clkpp}
+   v(xpump2.xs3.pgate_a)={vdd+2*(vlow-vdd)/6-0.45*clkpp} v(xpump2.xs3.pgate_b)={vdd+2*(vlow-vdd)/6-0.45*clkpp}
+   v(xpump2.xs3.well_a)={vdd+3*(vlow-vdd)/6} v(xpump2.xs3.well_b)={vdd+3*(vlow-vdd)/6}
.ic v(xpump2.xs4.flying_a)={vdd+3*(vlow-vdd)/6+0.5*(vlow-vdd)/6} v(xpump2.xs4.flying_b)={vdd+3*(vlow-vdd)/6+0.5*(vlow-vdd)/6}
+   v(xpump2.xs4.ngate_a)={vdd+5*(vlow-vdd)/6+0.45*clkpp} v(xpump2.xs4.ngate_b)={vdd+5*(vlow-vdd)/6+0.45*clkpp}
+   v(xpump2.xs4.pgate_a)={vdd+3*(vlow-vdd)/6-0.45*clkpp} v(xpump2.xs4.pgate_b)={vdd+3*(vlow-vdd)/6-0.45*clkpp}
+   v(xpump2.xs4.well_a)={vdd+4*(vlow-vdd)/6} v(xpump2.xs4.well_b)={vdd+4*(vlow-vdd)/6}
.ic v(xpump2.xs5.flying_a)={vdd+4*(vlow-vdd)/6+0.5*(vlow-vdd)/6} v(xpump2.xs5.flying_b)={vdd+4*(vlow-vdd)/6+0.5*(vlow-vdd)/6}
+   v(xpump2.xs5.ngate_a)={vdd+6*(vlow-vdd)/6+0.45*clkpp} v(xpump2.xs5.ngate_b)={vdd+6*(vlow-vdd)/6+0.45*clkpp}
+   v(xpump2.xs5.pgate_a)={vdd+4*(vlow-vdd)/6-0.45*clkpp} v(xpump2.xs5.pgate_b)={vdd+4*(vlow-vdd)/6-0.45*clkpp}
+   v(xpump2.xs5.well_a)={vdd+5*(vlow-vdd)/6} v(xpump2.xs5.well_b)={vdd+5*(vlow-vdd)/6}
.ic v(xpump2.xs6.flying_a)={vdd+5*(vlow-vdd)/6+0.5*(vlow-vdd)/6} v(xpump2.xs6.flying_b)={vdd+5*(vlow-vdd)/6+0.5*(vlow-vdd)/6}
+   v(xpump2.xs6.ngate_a)={vdd+7*(vlow-vdd)/6+0.45*clkpp} v(xpump2.xs6.ngate_b)={vdd+7*(vlow-vdd)/6+0.45*clkpp}
+   v(xpump2.xs6.pgate_a)={vdd+5*(vlow-vdd)/6-0.45*clkpp} v(xpump2.xs6.pgate_b)={vdd+5*(vlow-vdd)/6-0.45*clkpp}
+   v(xpump2.xs6.well_a)={vdd+6*(vlow-vdd)/6} v(xpump2.xs6.well_b)={vdd+6*(vlow-vdd)/6}
.ic v(xpump2.xs7.flying_a)={vdd+6*(vlow-vdd)/6+0.5*(vlow-vdd)/6} v(xpump2.xs7.flying_b)={vdd+6*(vlow-vdd)/6+0.5*(vlow-vdd)/6}
+   v(xpump2.xs7.ngate_a)={vdd+7*(vlow-vdd)/6+0.45*clkpp} v(xpump2.xs7.ngate_b)={vdd+7*(vlow-vdd)/6+0.45*clkpp}
+   v(xpump2.xs7.pgate_a)={vdd+6*(vlow-vdd)/6-0.45*clkpp} v(xpump2.xs7.pgate_b)={vdd+6*(vlow-vdd)/6-0.45*clkpp}
+   v(xpump2.xs7.well_a)={vdd+7*(vlow-vdd)/6} v(xpump2.xs7.well_b)={vdd+7*(vlow-vdd)/6}
.ic v(xpump2.node1)={vdd+1*(vlow-vdd)/6} v(xpump2.node2)={vdd+2*(vlow-vdd)/6} v(xpump2.node3)={vdd+3*(vlow-vdd)/6} v(xpump2.node4)={vdd+4*(vlow-vdd)/6} v(xpump2.node5)={vdd+5*(vlow-vdd)/6}
.ic v(xpump2.topgate)={vdd+7*(vlow-vdd)/6}

.control
save v(in1) v(in2) v(out1) v(out2) v(xpump1.node1) v(xpump1.node2) v(xpump1.node3) v(xpump1.node4) v(xpump1.node5) v(xpump1.topgate) v(xpump1.xs1.flying_a) v(xpump1.xs1.flying_b) v(xpump1.xs1.ngate_a) v(xpump1.xs1.ngate_b) v(xpump1.xs1.pgate_a) v(xpump1.xs1.pgate_b) v(xpump1.xs1.well_a) v(xpump1.xs1.well_b) v(xpump1.xs2.flying_a) v(xpump1.xs2.flying_b) v(xpump1.xs2.ngate_a) v(xpump1.xs2.ngate_b) v(xpump1.xs2.pgate_a) v(xpump1.xs2.pgate_b) v(xpump1.xs2.well_a) v(xpump1.xs2.well_b) v(xpump1.xs3.flying_a) v(xpump1.xs3.flying_b) v(xpump1.xs3.ngate_a) v(xpump1.xs3.ngate_b) v(xpump1.xs3.pgate_a) v(xpump1.xs3.pgate_b) v(xpump1.xs3.well_a) v(xpump1.xs3.well_b) v(xpump1.xs4.flying_a) v(xpump1.xs4.flying_b) v(xpump1.xs4.ngate_a) v(xpump1.xs4.ngate_b) v(xpump1.xs4.pgate_a) v(xpump1.xs4.pgate_b) v(xpump1.xs4.well_a) v(xpump1.xs4.well_b) v(xpump1.xs5.flying_a) v(xpump1.xs5.flying_b) v(xpump1.xs5.ngate_a) v(xpump1.xs5.ngate_b) v(xpump1.xs5.pgate_a) v(xpump1.xs5.pgate_b) v(xpump1.xs5.well_a) v(xpump1.xs5.well_b) v(xpump1.xs6.flying_a) v(xpump1.xs6.flying_b) v(xpump1.xs6.ngate_a) v(xpump1.xs6.ngate_b) v(xpump1.xs6.pgate_a) v(xpump1.xs6.pgate_b) v(xpump1.xs6.well_a) v(xpump1.xs6.well_b) v(xpump1.xs7.flying_a) v(xpump1.xs7.flying_b) v(xpump1.xs7.ngate_a) v(xpump1.xs7.ngate_b) v(xpump1.xs7.pgate_a) v(xpump1.xs7.pgate_b) v(xpump1.xs7.well_a) v(xpump1.xs7.well_b) v(xpump2.node1) v(xpump2.node2) v(xpump2.node3) v(xpump2.node4) v(xpump2.node5) v(xpump2.topgate) v(xpump2.xs1.flying_a) v(xpump2.xs1.flying_b) v(xpump2.xs1.ngate_a) v(xpump2.xs1.ngate_b) v(xpump2.xs1.pgate_a) v(xpump2.xs1.pgate_b) v(xpump2.xs1.well_a) v(xpump2.xs1.well_b) v(xpump2.xs2.flying_a) v(xpump2.xs2.flying_b) v(xpump2.xs2.ngate_a) v(xpump2.xs2.ngate_b) v(xpump2.xs2.pgate_a) v(xpump2.xs2.pgate_b) v(xpump2.xs2.well_a) v(xpump2.xs2.well_b) v(xpump2.xs3.flying_a) v(xpump2.xs3.flying_b) v(xpump2.xs3.ngate_a) v(xpump2.xs3.ngate_b) v(xpump2.xs3.pgate_a) v(xpump2.xs3.pgate_b) v(xpump2.xs3.well_a) v(xpump2.xs3.well_b) v(xpump2.xs4.flying_a) v(xpump2.xs4.flying_b) v(xpump2.xs4.ngate_a) v(xpump2.xs4.ngate_b) v(xpump2.xs4.pgate_a) v(xpump2.xs4.pgate_b) v(xpump2.xs4.well_a) v(xpump2.xs4.well_b) v(xpump2.xs5.flying_a) v(xpump2.xs5.flying_b) v(xpump2.xs5.ngate_a) v(xpump2.xs5.ngate_b) v(xpump2.xs5.pgate_a) v(xpump2.xs5.pgate_b) v(xpump2.xs5.well_a) v(xpump2.xs5.well_b) v(xpump2.xs6.flying_a) v(xpump2.xs6.flying_b) v(xpump2.xs6.ngate_a) v(xpump2.xs6.ngate_b) v(xpump2.xs6.pgate_a) v(xpump2.xs6.pgate_b) v(xpump2.xs6.well_a) v(xpump2.xs6.well_b) v(xpump2.xs7.flying_a) v(xpump2.xs7.flying_b) v(xpump2.xs7.ngate_a) v(xpump2.xs7.ngate_b) v(xpump2.xs7.pgate_a) v(xpump2.xs7.pgate_b) v(xpump2.xs7.well_a) v(xpump2.xs7.well_b)
tran 5p 300n 0 10p
let worst = -10

* every junction, p side less n side
let junction = v(xpump1.node1)-v(in1)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump1.node1)-v(xpump1.xs1.flying_a)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump1.node1)-v(xpump1.xs1.flying_b)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump1.node1)-v(xpump1.xs1.ngate_a)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump1.node1)-v(xpump1.xs1.ngate_b)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump1.node1)-v(xpump1.node2)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump1.xs1.flying_a)-v(xpump1.xs1.well_a)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump1.node1)-v(xpump1.xs1.well_a)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump1.xs1.flying_b)-v(xpump1.xs1.well_b)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump1.node1)-v(xpump1.xs1.well_b)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump1.xs1.pgate_a)-v(in1)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump1.xs1.pgate_b)-v(in1)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump1.node2)-v(xpump1.node1)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump1.node2)-v(xpump1.xs2.flying_a)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump1.node2)-v(xpump1.xs2.flying_b)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump1.node2)-v(xpump1.xs2.ngate_a)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump1.node2)-v(xpump1.xs2.ngate_b)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump1.node2)-v(xpump1.node3)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump1.xs2.flying_a)-v(xpump1.xs2.well_a)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump1.node2)-v(xpump1.xs2.well_a)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump1.xs2.flying_b)-v(xpump1.xs2.well_b)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump1.node2)-v(xpump1.xs2.well_b)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump1.xs2.pgate_a)-v(xpump1.node1)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump1.xs2.pgate_b)-v(xpump1.node1)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump1.node3)-v(xpump1.node2)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump1.node3)-v(xpump1.xs3.flying_a)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump1.node3)-v(xpump1.xs3.flying_b)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump1.node3)-v(xpump1.xs3.ngate_a)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump1.node3)-v(xpump1.xs3.ngate_b)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump1.node3)-v(xpump1.node4)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump1.xs3.flying_a)-v(xpump1.xs3.well_a)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump1.node3)-v(xpump1.xs3.well_a)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump1.xs3.flying_b)-v(xpump1.xs3.well_b)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump1.node3)-v(xpump1.xs3.well_b)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump1.xs3.pgate_a)-v(xpump1.node2)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump1.xs3.pgate_b)-v(xpump1.node2)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump1.node4)-v(xpump1.node3)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump1.node4)-v(xpump1.xs4.flying_a)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump1.node4)-v(xpump1.xs4.flying_b)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump1.node4)-v(xpump1.xs4.ngate_a)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump1.node4)-v(xpump1.xs4.ngate_b)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump1.node4)-v(xpump1.node5)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump1.xs4.flying_a)-v(xpump1.xs4.well_a)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump1.node4)-v(xpump1.xs4.well_a)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump1.xs4.flying_b)-v(xpump1.xs4.well_b)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump1.node4)-v(xpump1.xs4.well_b)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump1.xs4.pgate_a)-v(xpump1.node3)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump1.xs4.pgate_b)-v(xpump1.node3)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump1.node5)-v(xpump1.node4)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump1.node5)-v(xpump1.xs5.flying_a)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump1.node5)-v(xpump1.xs5.flying_b)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump1.node5)-v(xpump1.xs5.ngate_a)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump1.node5)-v(xpump1.xs5.ngate_b)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump1.node5)-v(out1)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump1.xs5.flying_a)-v(xpump1.xs5.well_a)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump1.node5)-v(xpump1.xs5.well_a)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump1.xs5.flying_b)-v(xpump1.xs5.well_b)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump1.node5)-v(xpump1.xs5.well_b)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump1.xs5.pgate_a)-v(xpump1.node4)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump1.xs5.pgate_b)-v(xpump1.node4)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(out1)-v(xpump1.node5)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(out1)-v(xpump1.xs6.flying_a)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(out1)-v(xpump1.xs6.flying_b)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(out1)-v(xpump1.xs6.ngate_a)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(out1)-v(xpump1.xs6.ngate_b)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(out1)-v(xpump1.topgate)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump1.xs6.flying_a)-v(xpump1.xs6.well_a)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(out1)-v(xpump1.xs6.well_a)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump1.xs6.flying_b)-v(xpump1.xs6.well_b)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(out1)-v(xpump1.xs6.well_b)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump1.xs6.pgate_a)-v(xpump1.node5)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump1.xs6.pgate_b)-v(xpump1.node5)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump1.topgate)-v(out1)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump1.topgate)-v(xpump1.xs7.flying_a)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump1.topgate)-v(xpump1.xs7.flying_b)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump1.topgate)-v(xpump1.xs7.ngate_a)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump1.topgate)-v(xpump1.xs7.ngate_b)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump1.topgate)-v(xpump1.topgate)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump1.xs7.flying_a)-v(xpump1.xs7.well_a)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump1.topgate)-v(xpump1.xs7.well_a)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump1.xs7.flying_b)-v(xpump1.xs7.well_b)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump1.topgate)-v(xpump1.xs7.well_b)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump1.xs7.pgate_a)-v(out1)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump1.xs7.pgate_b)-v(out1)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(out1)-v(xpump1.topgate)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump2.node1)-v(in2)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump2.node1)-v(xpump2.xs1.flying_a)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump2.node1)-v(xpump2.xs1.flying_b)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump2.node1)-v(xpump2.xs1.ngate_a)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump2.node1)-v(xpump2.xs1.ngate_b)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump2.node1)-v(xpump2.node2)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump2.xs1.flying_a)-v(xpump2.xs1.well_a)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump2.node1)-v(xpump2.xs1.well_a)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump2.xs1.flying_b)-v(xpump2.xs1.well_b)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump2.node1)-v(xpump2.xs1.well_b)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump2.xs1.pgate_a)-v(in2)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump2.xs1.pgate_b)-v(in2)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump2.node2)-v(xpump2.node1)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump2.node2)-v(xpump2.xs2.flying_a)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump2.node2)-v(xpump2.xs2.flying_b)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump2.node2)-v(xpump2.xs2.ngate_a)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump2.node2)-v(xpump2.xs2.ngate_b)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump2.node2)-v(xpump2.node3)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump2.xs2.flying_a)-v(xpump2.xs2.well_a)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump2.node2)-v(xpump2.xs2.well_a)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump2.xs2.flying_b)-v(xpump2.xs2.well_b)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump2.node2)-v(xpump2.xs2.well_b)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump2.xs2.pgate_a)-v(xpump2.node1)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump2.xs2.pgate_b)-v(xpump2.node1)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump2.node3)-v(xpump2.node2)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump2.node3)-v(xpump2.xs3.flying_a)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump2.node3)-v(xpump2.xs3.flying_b)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump2.node3)-v(xpump2.xs3.ngate_a)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump2.node3)-v(xpump2.xs3.ngate_b)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump2.node3)-v(xpump2.node4)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump2.xs3.flying_a)-v(xpump2.xs3.well_a)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump2.node3)-v(xpump2.xs3.well_a)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump2.xs3.flying_b)-v(xpump2.xs3.well_b)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump2.node3)-v(xpump2.xs3.well_b)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump2.xs3.pgate_a)-v(xpump2.node2)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump2.xs3.pgate_b)-v(xpump2.node2)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump2.node4)-v(xpump2.node3)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump2.node4)-v(xpump2.xs4.flying_a)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump2.node4)-v(xpump2.xs4.flying_b)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump2.node4)-v(xpump2.xs4.ngate_a)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump2.node4)-v(xpump2.xs4.ngate_b)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump2.node4)-v(xpump2.node5)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump2.xs4.flying_a)-v(xpump2.xs4.well_a)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump2.node4)-v(xpump2.xs4.well_a)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump2.xs4.flying_b)-v(xpump2.xs4.well_b)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump2.node4)-v(xpump2.xs4.well_b)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump2.xs4.pgate_a)-v(xpump2.node3)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump2.xs4.pgate_b)-v(xpump2.node3)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump2.node5)-v(xpump2.node4)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump2.node5)-v(xpump2.xs5.flying_a)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump2.node5)-v(xpump2.xs5.flying_b)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump2.node5)-v(xpump2.xs5.ngate_a)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump2.node5)-v(xpump2.xs5.ngate_b)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump2.node5)-v(out2)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump2.xs5.flying_a)-v(xpump2.xs5.well_a)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump2.node5)-v(xpump2.xs5.well_a)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump2.xs5.flying_b)-v(xpump2.xs5.well_b)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump2.node5)-v(xpump2.xs5.well_b)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump2.xs5.pgate_a)-v(xpump2.node4)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump2.xs5.pgate_b)-v(xpump2.node4)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(out2)-v(xpump2.node5)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(out2)-v(xpump2.xs6.flying_a)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(out2)-v(xpump2.xs6.flying_b)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(out2)-v(xpump2.xs6.ngate_a)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(out2)-v(xpump2.xs6.ngate_b)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(out2)-v(xpump2.topgate)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump2.xs6.flying_a)-v(xpump2.xs6.well_a)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(out2)-v(xpump2.xs6.well_a)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump2.xs6.flying_b)-v(xpump2.xs6.well_b)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(out2)-v(xpump2.xs6.well_b)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump2.xs6.pgate_a)-v(xpump2.node5)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump2.xs6.pgate_b)-v(xpump2.node5)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump2.topgate)-v(out2)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump2.topgate)-v(xpump2.xs7.flying_a)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump2.topgate)-v(xpump2.xs7.flying_b)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump2.topgate)-v(xpump2.xs7.ngate_a)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump2.topgate)-v(xpump2.xs7.ngate_b)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump2.topgate)-v(xpump2.topgate)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump2.xs7.flying_a)-v(xpump2.xs7.well_a)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump2.topgate)-v(xpump2.xs7.well_a)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump2.xs7.flying_b)-v(xpump2.xs7.well_b)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump2.topgate)-v(xpump2.xs7.well_b)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump2.xs7.pgate_a)-v(out2)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(xpump2.xs7.pgate_b)-v(out2)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end
let junction = v(out2)-v(xpump2.topgate)
meas tran bias max junction from=250n to=300n
if bias > worst
  let worst = bias
end

let forward_bias_mv = worst*1e3
echo "forward_bias_mv = $&forward_bias_mv"
.endc
.end
