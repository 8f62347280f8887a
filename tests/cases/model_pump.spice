* small pump netlist for the model bench's netlist readers
.subckt osc vin en vout clk clkb vss
C0 vout vss 12f
.ends osc
.subckt pump vin clk clkb vout vss
X1 xs1_flying_a clk sky130_fd_pr__cap_mim_m3_1
+ l=12 w=11
X2 node1 xs1_pgate_a xs1_flying_a xs1_well_a sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35
X3 node2 node3 node4 node5 topgate sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
Cw1 clk vout 1.5e-15
Cw2 vout vss 20f
Cw3 node5 vout 0.5p
Cw4 node5 vss 1e-15
.ends pump
