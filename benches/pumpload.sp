pumpload: pump alone against a held output
* ---------------------------------------------------------------------------
* pumpload.sp: pump current into a held output
* ---------------------------------------------------------------------------
.param vdd   = 0.25
.param clkpp = {1.6*vdd}
.param freq  = 1.3e9
.param vhold = 1.12

.include ../spice/pump.spice

* ---------------------------------------------------------------------------
* Supply, clocks and held output
* ---------------------------------------------------------------------------
vsupply  supply   0        {vdd}
rsupply  supply   in       10
vclk     clksrc   0        sin({vdd} {clkpp/2} {freq} 0 0 0)
rclk     clksrc   clk      50
vclkb    clkbsrc  0        sin({vdd} {clkpp/2} {freq} 0 0 180)
rclkb    clkbsrc  clkb     50
xpump    in       clk      clkb     out      0        pump
vhold    hold     0        {vhold}
rhold    out      hold     100

* ---------------------------------------------------------------------------
* Start near the operating point
* ---------------------------------------------------------------------------
.ic v(xpump.xs1.flying_a)={vdd+0.5*(vhold-vdd)/6} v(xpump.xs1.flying_b)={vdd+0.5*(vhold-vdd)/6}
+   v(xpump.xs1.ngate_a)={vdd+2*(vhold-vdd)/6+0.45*clkpp} v(xpump.xs1.ngate_b)={vdd+2*(vhold-vdd)/6+0.45*clkpp}
+   v(xpump.xs1.pgate_a)={vdd-0.45*clkpp} v(xpump.xs1.pgate_b)={vdd-0.45*clkpp}
+   v(xpump.xs1.well_a)={vdd+1*(vhold-vdd)/6} v(xpump.xs1.well_b)={vdd+1*(vhold-vdd)/6}
.ic v(xpump.xs2.flying_a)={vdd+1*(vhold-vdd)/6+0.5*(vhold-vdd)/6} v(xpump.xs2.flying_b)={vdd+1*(vhold-vdd)/6+0.5*(vhold-vdd)/6}
+   v(xpump.xs2.ngate_a)={vdd+3*(vhold-vdd)/6+0.45*clkpp} v(xpump.xs2.ngate_b)={vdd+3*(vhold-vdd)/6+0.45*clkpp}
+   v(xpump.xs2.pgate_a)={vdd+1*(vhold-vdd)/6-0.45*clkpp} v(xpump.xs2.pgate_b)={vdd+1*(vhold-vdd)/6-0.45*clkpp}
+   v(xpump.xs2.well_a)={vdd+2*(vhold-vdd)/6} v(xpump.xs2.well_b)={vdd+2*(vhold-vdd)/6}
.ic v(xpump.xs3.flying_a)={vdd+2*(vhold-vdd)/6+0.5*(vhold-vdd)/6} v(xpump.xs3.flying_b)={vdd+2*(vhold-vdd)/6+0.5*(vhold-vdd)/6}
+   v(xpump.xs3.ngate_a)={vdd+4*(vhold-vdd)/6+0.45*clkpp} v(xpump.xs3.ngate_b)={vdd+4*(vhold-vdd)/6+0.45*clkpp}
+   v(xpump.xs3.pgate_a)={vdd+2*(vhold-vdd)/6-0.45*clkpp} v(xpump.xs3.pgate_b)={vdd+2*(vhold-vdd)/6-0.45*clkpp}
+   v(xpump.xs3.well_a)={vdd+3*(vhold-vdd)/6} v(xpump.xs3.well_b)={vdd+3*(vhold-vdd)/6}
.ic v(xpump.xs4.flying_a)={vdd+3*(vhold-vdd)/6+0.5*(vhold-vdd)/6} v(xpump.xs4.flying_b)={vdd+3*(vhold-vdd)/6+0.5*(vhold-vdd)/6}
+   v(xpump.xs4.ngate_a)={vdd+5*(vhold-vdd)/6+0.45*clkpp} v(xpump.xs4.ngate_b)={vdd+5*(vhold-vdd)/6+0.45*clkpp}
+   v(xpump.xs4.pgate_a)={vdd+3*(vhold-vdd)/6-0.45*clkpp} v(xpump.xs4.pgate_b)={vdd+3*(vhold-vdd)/6-0.45*clkpp}
+   v(xpump.xs4.well_a)={vdd+4*(vhold-vdd)/6} v(xpump.xs4.well_b)={vdd+4*(vhold-vdd)/6}
.ic v(xpump.xs5.flying_a)={vdd+4*(vhold-vdd)/6+0.5*(vhold-vdd)/6} v(xpump.xs5.flying_b)={vdd+4*(vhold-vdd)/6+0.5*(vhold-vdd)/6}
+   v(xpump.xs5.ngate_a)={vdd+6*(vhold-vdd)/6+0.45*clkpp} v(xpump.xs5.ngate_b)={vdd+6*(vhold-vdd)/6+0.45*clkpp}
+   v(xpump.xs5.pgate_a)={vdd+4*(vhold-vdd)/6-0.45*clkpp} v(xpump.xs5.pgate_b)={vdd+4*(vhold-vdd)/6-0.45*clkpp}
+   v(xpump.xs5.well_a)={vdd+5*(vhold-vdd)/6} v(xpump.xs5.well_b)={vdd+5*(vhold-vdd)/6}
.ic v(xpump.xs6.flying_a)={vdd+5*(vhold-vdd)/6+0.5*(vhold-vdd)/6} v(xpump.xs6.flying_b)={vdd+5*(vhold-vdd)/6+0.5*(vhold-vdd)/6}
+   v(xpump.xs6.ngate_a)={vdd+7*(vhold-vdd)/6+0.45*clkpp} v(xpump.xs6.ngate_b)={vdd+7*(vhold-vdd)/6+0.45*clkpp}
+   v(xpump.xs6.pgate_a)={vdd+5*(vhold-vdd)/6-0.45*clkpp} v(xpump.xs6.pgate_b)={vdd+5*(vhold-vdd)/6-0.45*clkpp}
+   v(xpump.xs6.well_a)={vdd+6*(vhold-vdd)/6} v(xpump.xs6.well_b)={vdd+6*(vhold-vdd)/6}
.ic v(xpump.xs7.flying_a)={vdd+6*(vhold-vdd)/6+0.5*(vhold-vdd)/6} v(xpump.xs7.flying_b)={vdd+6*(vhold-vdd)/6+0.5*(vhold-vdd)/6}
+   v(xpump.xs7.ngate_a)={vdd+7*(vhold-vdd)/6+0.45*clkpp} v(xpump.xs7.ngate_b)={vdd+7*(vhold-vdd)/6+0.45*clkpp}
+   v(xpump.xs7.pgate_a)={vdd+6*(vhold-vdd)/6-0.45*clkpp} v(xpump.xs7.pgate_b)={vdd+6*(vhold-vdd)/6-0.45*clkpp}
+   v(xpump.xs7.well_a)={vdd+7*(vhold-vdd)/6} v(xpump.xs7.well_b)={vdd+7*(vhold-vdd)/6}
.ic v(xpump.node1)={vdd+1*(vhold-vdd)/6} v(xpump.node2)={vdd+2*(vhold-vdd)/6} v(xpump.node3)={vdd+3*(vhold-vdd)/6} v(xpump.node4)={vdd+4*(vhold-vdd)/6} v(xpump.node5)={vdd+5*(vhold-vdd)/6}
.ic v(xpump.topgate)={vdd+7*(vhold-vdd)/6}

.control
save i(vhold)
tran 10p 150n 0 10p
meas tran iout avg i(vhold) from=100n to=150n
let iout_ua = iout*1e6
print iout_ua
.endc
.end
