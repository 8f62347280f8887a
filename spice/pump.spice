* ---------------------------------------------------------------------------
* pump.spice: six-stage cross-coupled charge pump with gate boost
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* One stage
* ---------------------------------------------------------------------------
* Each nfet gate comes from a small boost node of its own stage, coupled to
* the opposite clock and clamped to the stage output from below, so it sees
* the boost swing plus the stage gain (0.65 to 0.7 V) instead of the flying
* swing alone (0.4 V). The pfet gates take the opposite flying node. The
* boost nodes carry gate charge only, so a 2 um clamp pair holds them.
* Both wells and the deep n-well sit at the stage output. An n-well at the
* stage input gave 10 % more current but forward-biased the pfet drains by
* 0.77 V at 600 mV, against 0.56 V here.
.subckt pumpstage in out clk clkb flying_a flying_b boost_a boost_b vss

* flying capacitors, 288 fF a side
* Large against the 40 fF of switch load on each flying node, so the flying
* swing stays near the clock swing. Clock load grows only by the bottom plate.
xcap_a    clk       flying_a  sky130_fd_pr__cap_mim_m3_1  w=12   l=12
xcap_b    clkb      flying_b  sky130_fd_pr__cap_mim_m3_1  w=12   l=12

* boost capacitors, 50 fF a side
xboost_a  clkb      boost_a   sky130_fd_pr__cap_mim_m3_1  w=5    l=5
xboost_b  clk       boost_b   sky130_fd_pr__cap_mim_m3_1  w=5    l=5

* input switches, boosted gates
* vgs 0.65 to 0.7 V, vbs 0.2 V at tt: 1.3 to 2.2 uA/um at 15 mV
xnfet_a   flying_a  boost_a   in        out       sky130_fd_pr__nfet_01v8_lvt
+ w=4     l=0.15    nf=2      ad=0.58   as=1.16   pd=4.58   ps=9.16
xnfet_b   flying_b  boost_b   in        out       sky130_fd_pr__nfet_01v8_lvt
+ w=4     l=0.15    nf=2      ad=0.58   as=1.16   pd=4.58   ps=9.16

* output switches, opposite flying node
* vsg 0.45 V at tt: 0.17 to 0.23 uA/um at 15 mV, 34 fF of gate
xpfet_a   flying_a  flying_b  out       out       sky130_fd_pr__pfet_01v8_lvt
+ w=16    l=0.35    nf=2      ad=2.32   as=4.64   pd=16.58  ps=33.16
xpfet_b   flying_b  flying_a  out       out       sky130_fd_pr__pfet_01v8_lvt
+ w=16    l=0.35    nf=2      ad=2.32   as=4.64   pd=16.58  ps=33.16

* boost clamps to the output
* gate charge only, vgs 0.5 V
xclamp_a  boost_a   boost_b   out       out       sky130_fd_pr__nfet_01v8_lvt
+ w=2     l=0.15    nf=2      ad=0.29   as=0.58   pd=2.58   ps=5.16
xclamp_b  boost_b   boost_a   out       out       sky130_fd_pr__nfet_01v8_lvt
+ w=2     l=0.15    nf=2      ad=0.29   as=0.58   pd=2.58   ps=5.16

* wells to substrate
xdnw      vss       out       sky130_fd_pr__model__parasitic__diode_ps2dn  area=112e-12  perim=44e-6
cnwell    out       vss       3f

* wire loads and bottom plates
* bottom plate 2.5 % of each MIM on its clock side
cwire_ca  clk       vss       8.5f
cwire_cb  clkb      vss       8.5f
cwire_fa  flying_a  vss       3f
cwire_fb  flying_b  vss       3f
cwire_ba  boost_a   vss       1f
cwire_bb  boost_b   vss       1f
cwire_out out       vss       2f
.ends pumpstage

* ---------------------------------------------------------------------------
* Pump
* ---------------------------------------------------------------------------
.subckt pump vin clk clkb vout vss
xs1       vin       node1     clk  clkb  flying1_a  flying1_b  boost1_a  boost1_b  vss  pumpstage
xs2       node1     node2     clk  clkb  flying2_a  flying2_b  boost2_a  boost2_b  vss  pumpstage
xs3       node2     node3     clk  clkb  flying3_a  flying3_b  boost3_a  boost3_b  vss  pumpstage
xs4       node3     node4     clk  clkb  flying4_a  flying4_b  boost4_a  boost4_b  vss  pumpstage
xs5       node4     node5     clk  clkb  flying5_a  flying5_b  boost5_a  boost5_b  vss  pumpstage
xs6       node5     vout      clk  clkb  flying6_a  flying6_b  boost6_a  boost6_b  vss  pumpstage
.ends pump
