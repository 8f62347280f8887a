* ---------------------------------------------------------------------------
* pumplevels.sp: pump nodes at their running levels
* ---------------------------------------------------------------------------
* Stage k output sits near vdd + k (vstart - vdd) / 6 and its flying nodes
* halfway between its input and output. Each boost node starts at its own
* stage output, the clamp level that a start from rest also leaves it at.

* stage outputs
.ic v(xdut.xpump.node1)={vdd+1*(vstart-vdd)/6}
.ic v(xdut.xpump.node2)={vdd+2*(vstart-vdd)/6}
.ic v(xdut.xpump.node3)={vdd+3*(vstart-vdd)/6}
.ic v(xdut.xpump.node4)={vdd+4*(vstart-vdd)/6}
.ic v(xdut.xpump.node5)={vdd+5*(vstart-vdd)/6}

* flying nodes
.ic v(xdut.xpump.flying1_a)={vdd+0.5*(vstart-vdd)/6}
.ic v(xdut.xpump.flying1_b)={vdd+0.5*(vstart-vdd)/6}
.ic v(xdut.xpump.flying2_a)={vdd+1.5*(vstart-vdd)/6}
.ic v(xdut.xpump.flying2_b)={vdd+1.5*(vstart-vdd)/6}
.ic v(xdut.xpump.flying3_a)={vdd+2.5*(vstart-vdd)/6}
.ic v(xdut.xpump.flying3_b)={vdd+2.5*(vstart-vdd)/6}
.ic v(xdut.xpump.flying4_a)={vdd+3.5*(vstart-vdd)/6}
.ic v(xdut.xpump.flying4_b)={vdd+3.5*(vstart-vdd)/6}
.ic v(xdut.xpump.flying5_a)={vdd+4.5*(vstart-vdd)/6}
.ic v(xdut.xpump.flying5_b)={vdd+4.5*(vstart-vdd)/6}
.ic v(xdut.xpump.flying6_a)={vdd+5.5*(vstart-vdd)/6}
.ic v(xdut.xpump.flying6_b)={vdd+5.5*(vstart-vdd)/6}

* boost nodes
.ic v(xdut.xpump.boost1_a)={vdd+1*(vstart-vdd)/6}
.ic v(xdut.xpump.boost1_b)={vdd+1*(vstart-vdd)/6}
.ic v(xdut.xpump.boost2_a)={vdd+2*(vstart-vdd)/6}
.ic v(xdut.xpump.boost2_b)={vdd+2*(vstart-vdd)/6}
.ic v(xdut.xpump.boost3_a)={vdd+3*(vstart-vdd)/6}
.ic v(xdut.xpump.boost3_b)={vdd+3*(vstart-vdd)/6}
.ic v(xdut.xpump.boost4_a)={vdd+4*(vstart-vdd)/6}
.ic v(xdut.xpump.boost4_b)={vdd+4*(vstart-vdd)/6}
.ic v(xdut.xpump.boost5_a)={vdd+5*(vstart-vdd)/6}
.ic v(xdut.xpump.boost5_b)={vdd+5*(vstart-vdd)/6}
.ic v(xdut.xpump.boost6_a)={vdd+6*(vstart-vdd)/6}
.ic v(xdut.xpump.boost6_b)={vdd+6*(vstart-vdd)/6}
