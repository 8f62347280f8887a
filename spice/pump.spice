* ---------------------------------------------------------------------------
* pump.spice: six-stage cross-coupled charge pump
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* One stage
* ---------------------------------------------------------------------------
* The nfet gates come from the next stage's flying nodes and the pfet gates
* from the previous stage's (the clocks for the first stage), so each switch
* sees the flying swing plus one stage gain. The own-stage drive of about
* 0.37 V leaves nfet_01v8_lvt near 0.2 uA/um. The nfet p-well and its deep
* n-well sit at the stage output and the pfet n-well at the stage input, so
* both pairs are forward-biased by the stage gain (0.2 to 0.25 V).
.subckt pumpstage in out clk clkb ngate_a ngate_b pgate_a pgate_b flying_a flying_b vss

* flying capacitors, 79 fF a side
xcap_a    clk       flying_a  sky130_fd_pr__cap_mim_m3_1  w=6.3  l=6.3
xcap_b    clkb      flying_b  sky130_fd_pr__cap_mim_m3_1  w=6.3  l=6.3

* input switches, boosted gates
* vgs 0.45 to 0.5 V, vbs 0.2 V at tt: 0.1 to 0.2 uA/um at 60 mV
xnfet_a   flying_a  ngate_a   in        out       sky130_fd_pr__nfet_01v8_lvt
+ w=16    l=0.15    nf=4      ad=2.32   as=3.48   pd=17.16  ps=25.74
xnfet_b   flying_b  ngate_b   in        out       sky130_fd_pr__nfet_01v8_lvt
+ w=16    l=0.15    nf=4      ad=2.32   as=3.48   pd=17.16  ps=25.74

* output switches, boosted gates
* vsg 0.5 V, vbs 0.2 V at tt: 3 uA/um. Kept narrow because its gate
* loads the next stage's flying node (10 um cost a quarter of the swing).
xpfet_a   flying_a  pgate_a   out       in        sky130_fd_pr__pfet_01v8_lvt
+ w=4     l=0.35    nf=2      ad=0.58   as=1.16   pd=4.58   ps=9.16
xpfet_b   flying_b  pgate_b   out       in        sky130_fd_pr__pfet_01v8_lvt
+ w=4     l=0.35    nf=2      ad=0.58   as=1.16   pd=4.58   ps=9.16

* wells to substrate
xdnw      vss       out       sky130_fd_pr__model__parasitic__diode_ps2dn  area=96e-12  perim=40e-6
cnwell    in        vss       3f

* wire loads
cwire_ca  clk       vss       2f
cwire_cb  clkb      vss       2f
cwire_fa  flying_a  vss       3f
cwire_fb  flying_b  vss       3f
cwire_out out       vss       2f
.ends pumpstage

* ---------------------------------------------------------------------------
* Gate boost for the top stage
* ---------------------------------------------------------------------------
* Two small flying nodes clamped to out from below. They carry only gate
* charge, so a weak cross-coupled nfet pair keeps them one clock swing
* above out. From rest the pair sees about 0.3 V and raises the nodes by
* only a few mV in 100 ns, so benches start these nodes at their level.
.subckt pumpboost out clk clkb boost_a boost_b vss
xcap_a    clkb      boost_a   sky130_fd_pr__cap_mim_m3_1  w=3.5  l=3.5
xcap_b    clk       boost_b   sky130_fd_pr__cap_mim_m3_1  w=3.5  l=3.5
xnfet_a   boost_a   boost_b   out       out       sky130_fd_pr__nfet_01v8_lvt
+ w=4     l=0.15    nf=2      ad=0.58   as=1.16   pd=4.58   ps=9.16
xnfet_b   boost_b   boost_a   out       out       sky130_fd_pr__nfet_01v8_lvt
+ w=4     l=0.15    nf=2      ad=0.58   as=1.16   pd=4.58   ps=9.16
xdnw      vss       out       sky130_fd_pr__model__parasitic__diode_ps2dn  area=16e-12  perim=16e-6
cwire_a   boost_a   vss       1f
cwire_b   boost_b   vss       1f
.ends pumpboost

* ---------------------------------------------------------------------------
* Pump
* ---------------------------------------------------------------------------
.subckt pump vin clk clkb vout vss
xstage1   vin    node1  clk  clkb  flying2_b  flying2_a  clkb       clk        flying1_a  flying1_b  vss  pumpstage
xstage2   node1  node2  clk  clkb  flying3_b  flying3_a  flying1_b  flying1_a  flying2_a  flying2_b  vss  pumpstage
xstage3   node2  node3  clk  clkb  flying4_b  flying4_a  flying2_b  flying2_a  flying3_a  flying3_b  vss  pumpstage
xstage4   node3  node4  clk  clkb  flying5_b  flying5_a  flying3_b  flying3_a  flying4_a  flying4_b  vss  pumpstage
xstage5   node4  node5  clk  clkb  flying6_b  flying6_a  flying4_b  flying4_a  flying5_a  flying5_b  vss  pumpstage
xstage6   node5  vout   clk  clkb  boost_a    boost_b    flying5_b  flying5_a  flying6_a  flying6_b  vss  pumpstage
xboost    vout   clk    clkb  boost_a  boost_b  vss  pumpboost
.ends pump
