* ---------------------------------------------------------------------------
* pumplevels.sp: pump nodes at their running levels
* ---------------------------------------------------------------------------
* Stage k output sits near vdd + k (vstart - vdd) / 6 and its flying nodes
* halfway between its input and output. Each boost node starts half its
* swing (about 2 vdd - 0.03 V peak to peak) beyond its clamp level, the nfet
* nodes above the next stage output and the pfet nodes below the stage input,
* where they settle in a running pump. topgate starts one stage above vout.

* stage outputs
.ic v(xdut.xpump.node1)={vdd+1*(vstart-vdd)/6}
.ic v(xdut.xpump.node2)={vdd+2*(vstart-vdd)/6}
.ic v(xdut.xpump.node3)={vdd+3*(vstart-vdd)/6}
.ic v(xdut.xpump.node4)={vdd+4*(vstart-vdd)/6}
.ic v(xdut.xpump.node5)={vdd+5*(vstart-vdd)/6}
.ic v(xdut.xpump.topgate)={vdd+7*(vstart-vdd)/6}

* stage internals
.ic v(xdut.xpump.xs1.flying_a)={vdd+0.5*(vstart-vdd)/6} v(xdut.xpump.xs1.flying_b)={vdd+0.5*(vstart-vdd)/6}
+   v(xdut.xpump.xs1.ngate_a)={vdd+2*(vstart-vdd)/6+0.45*(2*vdd-0.03)} v(xdut.xpump.xs1.ngate_b)={vdd+2*(vstart-vdd)/6+0.45*(2*vdd-0.03)}
+   v(xdut.xpump.xs1.pgate_a)={vdd-0.45*(2*vdd-0.03)} v(xdut.xpump.xs1.pgate_b)={vdd-0.45*(2*vdd-0.03)}
+   v(xdut.xpump.xs1.well_a)={vdd+1*(vstart-vdd)/6} v(xdut.xpump.xs1.well_b)={vdd+1*(vstart-vdd)/6}
.ic v(xdut.xpump.xs2.flying_a)={vdd+1*(vstart-vdd)/6+0.5*(vstart-vdd)/6} v(xdut.xpump.xs2.flying_b)={vdd+1*(vstart-vdd)/6+0.5*(vstart-vdd)/6}
+   v(xdut.xpump.xs2.ngate_a)={vdd+3*(vstart-vdd)/6+0.45*(2*vdd-0.03)} v(xdut.xpump.xs2.ngate_b)={vdd+3*(vstart-vdd)/6+0.45*(2*vdd-0.03)}
+   v(xdut.xpump.xs2.pgate_a)={vdd+1*(vstart-vdd)/6-0.45*(2*vdd-0.03)} v(xdut.xpump.xs2.pgate_b)={vdd+1*(vstart-vdd)/6-0.45*(2*vdd-0.03)}
+   v(xdut.xpump.xs2.well_a)={vdd+2*(vstart-vdd)/6} v(xdut.xpump.xs2.well_b)={vdd+2*(vstart-vdd)/6}
.ic v(xdut.xpump.xs3.flying_a)={vdd+2*(vstart-vdd)/6+0.5*(vstart-vdd)/6} v(xdut.xpump.xs3.flying_b)={vdd+2*(vstart-vdd)/6+0.5*(vstart-vdd)/6}
+   v(xdut.xpump.xs3.ngate_a)={vdd+4*(vstart-vdd)/6+0.45*(2*vdd-0.03)} v(xdut.xpump.xs3.ngate_b)={vdd+4*(vstart-vdd)/6+0.45*(2*vdd-0.03)}
+   v(xdut.xpump.xs3.pgate_a)={vdd+2*(vstart-vdd)/6-0.45*(2*vdd-0.03)} v(xdut.xpump.xs3.pgate_b)={vdd+2*(vstart-vdd)/6-0.45*(2*vdd-0.03)}
+   v(xdut.xpump.xs3.well_a)={vdd+3*(vstart-vdd)/6} v(xdut.xpump.xs3.well_b)={vdd+3*(vstart-vdd)/6}
.ic v(xdut.xpump.xs4.flying_a)={vdd+3*(vstart-vdd)/6+0.5*(vstart-vdd)/6} v(xdut.xpump.xs4.flying_b)={vdd+3*(vstart-vdd)/6+0.5*(vstart-vdd)/6}
+   v(xdut.xpump.xs4.ngate_a)={vdd+5*(vstart-vdd)/6+0.45*(2*vdd-0.03)} v(xdut.xpump.xs4.ngate_b)={vdd+5*(vstart-vdd)/6+0.45*(2*vdd-0.03)}
+   v(xdut.xpump.xs4.pgate_a)={vdd+3*(vstart-vdd)/6-0.45*(2*vdd-0.03)} v(xdut.xpump.xs4.pgate_b)={vdd+3*(vstart-vdd)/6-0.45*(2*vdd-0.03)}
+   v(xdut.xpump.xs4.well_a)={vdd+4*(vstart-vdd)/6} v(xdut.xpump.xs4.well_b)={vdd+4*(vstart-vdd)/6}
.ic v(xdut.xpump.xs5.flying_a)={vdd+4*(vstart-vdd)/6+0.5*(vstart-vdd)/6} v(xdut.xpump.xs5.flying_b)={vdd+4*(vstart-vdd)/6+0.5*(vstart-vdd)/6}
+   v(xdut.xpump.xs5.ngate_a)={vdd+6*(vstart-vdd)/6+0.45*(2*vdd-0.03)} v(xdut.xpump.xs5.ngate_b)={vdd+6*(vstart-vdd)/6+0.45*(2*vdd-0.03)}
+   v(xdut.xpump.xs5.pgate_a)={vdd+4*(vstart-vdd)/6-0.45*(2*vdd-0.03)} v(xdut.xpump.xs5.pgate_b)={vdd+4*(vstart-vdd)/6-0.45*(2*vdd-0.03)}
+   v(xdut.xpump.xs5.well_a)={vdd+5*(vstart-vdd)/6} v(xdut.xpump.xs5.well_b)={vdd+5*(vstart-vdd)/6}
.ic v(xdut.xpump.xs6.flying_a)={vdd+5*(vstart-vdd)/6+0.5*(vstart-vdd)/6} v(xdut.xpump.xs6.flying_b)={vdd+5*(vstart-vdd)/6+0.5*(vstart-vdd)/6}
+   v(xdut.xpump.xs6.ngate_a)={vdd+7*(vstart-vdd)/6+0.45*(2*vdd-0.03)} v(xdut.xpump.xs6.ngate_b)={vdd+7*(vstart-vdd)/6+0.45*(2*vdd-0.03)}
+   v(xdut.xpump.xs6.pgate_a)={vdd+5*(vstart-vdd)/6-0.45*(2*vdd-0.03)} v(xdut.xpump.xs6.pgate_b)={vdd+5*(vstart-vdd)/6-0.45*(2*vdd-0.03)}
+   v(xdut.xpump.xs6.well_a)={vdd+6*(vstart-vdd)/6} v(xdut.xpump.xs6.well_b)={vdd+6*(vstart-vdd)/6}
.ic v(xdut.xpump.xs7.flying_a)={vdd+6*(vstart-vdd)/6+0.5*(vstart-vdd)/6} v(xdut.xpump.xs7.flying_b)={vdd+6*(vstart-vdd)/6+0.5*(vstart-vdd)/6}
+   v(xdut.xpump.xs7.ngate_a)={vdd+7*(vstart-vdd)/6+0.45*(2*vdd-0.03)} v(xdut.xpump.xs7.ngate_b)={vdd+7*(vstart-vdd)/6+0.45*(2*vdd-0.03)}
+   v(xdut.xpump.xs7.pgate_a)={vdd+6*(vstart-vdd)/6-0.45*(2*vdd-0.03)} v(xdut.xpump.xs7.pgate_b)={vdd+6*(vstart-vdd)/6-0.45*(2*vdd-0.03)}
+   v(xdut.xpump.xs7.well_a)={vdd+7*(vstart-vdd)/6} v(xdut.xpump.xs7.well_b)={vdd+7*(vstart-vdd)/6}
