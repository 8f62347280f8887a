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
.ic v(xdut.xpump.xs1_flying_a)={vdd+0.5*(vstart-vdd)/6} v(xdut.xpump.xs1_flying_b)={vdd+0.5*(vstart-vdd)/6}
+   v(xdut.xpump.xs1_ngate_a)={vdd+2*(vstart-vdd)/6+0.45*(2*vdd-0.03)} v(xdut.xpump.xs1_ngate_b)={vdd+2*(vstart-vdd)/6+0.45*(2*vdd-0.03)}
+   v(xdut.xpump.xs1_pgate_a)={vdd-0.45*(2*vdd-0.03)} v(xdut.xpump.xs1_pgate_b)={vdd-0.45*(2*vdd-0.03)}
+   v(xdut.xpump.xs1_well_a)={vdd+1*(vstart-vdd)/6} v(xdut.xpump.xs1_well_b)={vdd+1*(vstart-vdd)/6}
.ic v(xdut.xpump.xs2_flying_a)={vdd+1*(vstart-vdd)/6+0.5*(vstart-vdd)/6} v(xdut.xpump.xs2_flying_b)={vdd+1*(vstart-vdd)/6+0.5*(vstart-vdd)/6}
+   v(xdut.xpump.xs2_ngate_a)={vdd+3*(vstart-vdd)/6+0.45*(2*vdd-0.03)} v(xdut.xpump.xs2_ngate_b)={vdd+3*(vstart-vdd)/6+0.45*(2*vdd-0.03)}
+   v(xdut.xpump.xs2_pgate_a)={vdd+1*(vstart-vdd)/6-0.45*(2*vdd-0.03)} v(xdut.xpump.xs2_pgate_b)={vdd+1*(vstart-vdd)/6-0.45*(2*vdd-0.03)}
+   v(xdut.xpump.xs2_well_a)={vdd+2*(vstart-vdd)/6} v(xdut.xpump.xs2_well_b)={vdd+2*(vstart-vdd)/6}
.ic v(xdut.xpump.xs3_flying_a)={vdd+2*(vstart-vdd)/6+0.5*(vstart-vdd)/6} v(xdut.xpump.xs3_flying_b)={vdd+2*(vstart-vdd)/6+0.5*(vstart-vdd)/6}
+   v(xdut.xpump.xs3_ngate_a)={vdd+4*(vstart-vdd)/6+0.45*(2*vdd-0.03)} v(xdut.xpump.xs3_ngate_b)={vdd+4*(vstart-vdd)/6+0.45*(2*vdd-0.03)}
+   v(xdut.xpump.xs3_pgate_a)={vdd+2*(vstart-vdd)/6-0.45*(2*vdd-0.03)} v(xdut.xpump.xs3_pgate_b)={vdd+2*(vstart-vdd)/6-0.45*(2*vdd-0.03)}
+   v(xdut.xpump.xs3_well_a)={vdd+3*(vstart-vdd)/6} v(xdut.xpump.xs3_well_b)={vdd+3*(vstart-vdd)/6}
.ic v(xdut.xpump.xs4_flying_a)={vdd+3*(vstart-vdd)/6+0.5*(vstart-vdd)/6} v(xdut.xpump.xs4_flying_b)={vdd+3*(vstart-vdd)/6+0.5*(vstart-vdd)/6}
+   v(xdut.xpump.xs4_ngate_a)={vdd+5*(vstart-vdd)/6+0.45*(2*vdd-0.03)} v(xdut.xpump.xs4_ngate_b)={vdd+5*(vstart-vdd)/6+0.45*(2*vdd-0.03)}
+   v(xdut.xpump.xs4_pgate_a)={vdd+3*(vstart-vdd)/6-0.45*(2*vdd-0.03)} v(xdut.xpump.xs4_pgate_b)={vdd+3*(vstart-vdd)/6-0.45*(2*vdd-0.03)}
+   v(xdut.xpump.xs4_well_a)={vdd+4*(vstart-vdd)/6} v(xdut.xpump.xs4_well_b)={vdd+4*(vstart-vdd)/6}
.ic v(xdut.xpump.xs5_flying_a)={vdd+4*(vstart-vdd)/6+0.5*(vstart-vdd)/6} v(xdut.xpump.xs5_flying_b)={vdd+4*(vstart-vdd)/6+0.5*(vstart-vdd)/6}
+   v(xdut.xpump.xs5_ngate_a)={vdd+6*(vstart-vdd)/6+0.45*(2*vdd-0.03)} v(xdut.xpump.xs5_ngate_b)={vdd+6*(vstart-vdd)/6+0.45*(2*vdd-0.03)}
+   v(xdut.xpump.xs5_pgate_a)={vdd+4*(vstart-vdd)/6-0.45*(2*vdd-0.03)} v(xdut.xpump.xs5_pgate_b)={vdd+4*(vstart-vdd)/6-0.45*(2*vdd-0.03)}
+   v(xdut.xpump.xs5_well_a)={vdd+5*(vstart-vdd)/6} v(xdut.xpump.xs5_well_b)={vdd+5*(vstart-vdd)/6}
.ic v(xdut.xpump.xs6_flying_a)={vdd+5*(vstart-vdd)/6+0.5*(vstart-vdd)/6} v(xdut.xpump.xs6_flying_b)={vdd+5*(vstart-vdd)/6+0.5*(vstart-vdd)/6}
+   v(xdut.xpump.xs6_ngate_a)={vdd+7*(vstart-vdd)/6+0.45*(2*vdd-0.03)} v(xdut.xpump.xs6_ngate_b)={vdd+7*(vstart-vdd)/6+0.45*(2*vdd-0.03)}
+   v(xdut.xpump.xs6_pgate_a)={vdd+5*(vstart-vdd)/6-0.45*(2*vdd-0.03)} v(xdut.xpump.xs6_pgate_b)={vdd+5*(vstart-vdd)/6-0.45*(2*vdd-0.03)}
+   v(xdut.xpump.xs6_well_a)={vdd+6*(vstart-vdd)/6} v(xdut.xpump.xs6_well_b)={vdd+6*(vstart-vdd)/6}
.ic v(xdut.xpump.xs7_flying_a)={vdd+6*(vstart-vdd)/6+0.5*(vstart-vdd)/6} v(xdut.xpump.xs7_flying_b)={vdd+6*(vstart-vdd)/6+0.5*(vstart-vdd)/6}
+   v(xdut.xpump.xs7_ngate_a)={vdd+7*(vstart-vdd)/6+0.45*(2*vdd-0.03)} v(xdut.xpump.xs7_ngate_b)={vdd+7*(vstart-vdd)/6+0.45*(2*vdd-0.03)}
+   v(xdut.xpump.xs7_pgate_a)={vdd+6*(vstart-vdd)/6-0.45*(2*vdd-0.03)} v(xdut.xpump.xs7_pgate_b)={vdd+6*(vstart-vdd)/6-0.45*(2*vdd-0.03)}
+   v(xdut.xpump.xs7_well_a)={vdd+7*(vstart-vdd)/6} v(xdut.xpump.xs7_well_b)={vdd+7*(vstart-vdd)/6}
