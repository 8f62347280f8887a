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
.ic v(xpump.xs1_flying_a)={vdd+0.5*(vhold-vdd)/6} v(xpump.xs1_flying_b)={vdd+0.5*(vhold-vdd)/6}
+   v(xpump.xs1_ngate_a)={vdd+2*(vhold-vdd)/6+0.45*clkpp} v(xpump.xs1_ngate_b)={vdd+2*(vhold-vdd)/6+0.45*clkpp}
+   v(xpump.xs1_pgate_a)={vdd-0.45*clkpp} v(xpump.xs1_pgate_b)={vdd-0.45*clkpp}
+   v(xpump.xs1_well_a)={vdd+1*(vhold-vdd)/6} v(xpump.xs1_well_b)={vdd+1*(vhold-vdd)/6}
.ic v(xpump.xs2_flying_a)={vdd+1*(vhold-vdd)/6+0.5*(vhold-vdd)/6} v(xpump.xs2_flying_b)={vdd+1*(vhold-vdd)/6+0.5*(vhold-vdd)/6}
+   v(xpump.xs2_ngate_a)={vdd+3*(vhold-vdd)/6+0.45*clkpp} v(xpump.xs2_ngate_b)={vdd+3*(vhold-vdd)/6+0.45*clkpp}
+   v(xpump.xs2_pgate_a)={vdd+1*(vhold-vdd)/6-0.45*clkpp} v(xpump.xs2_pgate_b)={vdd+1*(vhold-vdd)/6-0.45*clkpp}
+   v(xpump.xs2_well_a)={vdd+2*(vhold-vdd)/6} v(xpump.xs2_well_b)={vdd+2*(vhold-vdd)/6}
.ic v(xpump.xs3_flying_a)={vdd+2*(vhold-vdd)/6+0.5*(vhold-vdd)/6} v(xpump.xs3_flying_b)={vdd+2*(vhold-vdd)/6+0.5*(vhold-vdd)/6}
+   v(xpump.xs3_ngate_a)={vdd+4*(vhold-vdd)/6+0.45*clkpp} v(xpump.xs3_ngate_b)={vdd+4*(vhold-vdd)/6+0.45*clkpp}
+   v(xpump.xs3_pgate_a)={vdd+2*(vhold-vdd)/6-0.45*clkpp} v(xpump.xs3_pgate_b)={vdd+2*(vhold-vdd)/6-0.45*clkpp}
+   v(xpump.xs3_well_a)={vdd+3*(vhold-vdd)/6} v(xpump.xs3_well_b)={vdd+3*(vhold-vdd)/6}
.ic v(xpump.xs4_flying_a)={vdd+3*(vhold-vdd)/6+0.5*(vhold-vdd)/6} v(xpump.xs4_flying_b)={vdd+3*(vhold-vdd)/6+0.5*(vhold-vdd)/6}
+   v(xpump.xs4_ngate_a)={vdd+5*(vhold-vdd)/6+0.45*clkpp} v(xpump.xs4_ngate_b)={vdd+5*(vhold-vdd)/6+0.45*clkpp}
+   v(xpump.xs4_pgate_a)={vdd+3*(vhold-vdd)/6-0.45*clkpp} v(xpump.xs4_pgate_b)={vdd+3*(vhold-vdd)/6-0.45*clkpp}
+   v(xpump.xs4_well_a)={vdd+4*(vhold-vdd)/6} v(xpump.xs4_well_b)={vdd+4*(vhold-vdd)/6}
.ic v(xpump.xs5_flying_a)={vdd+4*(vhold-vdd)/6+0.5*(vhold-vdd)/6} v(xpump.xs5_flying_b)={vdd+4*(vhold-vdd)/6+0.5*(vhold-vdd)/6}
+   v(xpump.xs5_ngate_a)={vdd+6*(vhold-vdd)/6+0.45*clkpp} v(xpump.xs5_ngate_b)={vdd+6*(vhold-vdd)/6+0.45*clkpp}
+   v(xpump.xs5_pgate_a)={vdd+4*(vhold-vdd)/6-0.45*clkpp} v(xpump.xs5_pgate_b)={vdd+4*(vhold-vdd)/6-0.45*clkpp}
+   v(xpump.xs5_well_a)={vdd+5*(vhold-vdd)/6} v(xpump.xs5_well_b)={vdd+5*(vhold-vdd)/6}
.ic v(xpump.xs6_flying_a)={vdd+5*(vhold-vdd)/6+0.5*(vhold-vdd)/6} v(xpump.xs6_flying_b)={vdd+5*(vhold-vdd)/6+0.5*(vhold-vdd)/6}
+   v(xpump.xs6_ngate_a)={vdd+7*(vhold-vdd)/6+0.45*clkpp} v(xpump.xs6_ngate_b)={vdd+7*(vhold-vdd)/6+0.45*clkpp}
+   v(xpump.xs6_pgate_a)={vdd+5*(vhold-vdd)/6-0.45*clkpp} v(xpump.xs6_pgate_b)={vdd+5*(vhold-vdd)/6-0.45*clkpp}
+   v(xpump.xs6_well_a)={vdd+6*(vhold-vdd)/6} v(xpump.xs6_well_b)={vdd+6*(vhold-vdd)/6}
.ic v(xpump.xs7_flying_a)={vdd+6*(vhold-vdd)/6+0.5*(vhold-vdd)/6} v(xpump.xs7_flying_b)={vdd+6*(vhold-vdd)/6+0.5*(vhold-vdd)/6}
+   v(xpump.xs7_ngate_a)={vdd+7*(vhold-vdd)/6+0.45*clkpp} v(xpump.xs7_ngate_b)={vdd+7*(vhold-vdd)/6+0.45*clkpp}
+   v(xpump.xs7_pgate_a)={vdd+6*(vhold-vdd)/6-0.45*clkpp} v(xpump.xs7_pgate_b)={vdd+6*(vhold-vdd)/6-0.45*clkpp}
+   v(xpump.xs7_well_a)={vdd+7*(vhold-vdd)/6} v(xpump.xs7_well_b)={vdd+7*(vhold-vdd)/6}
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
