* ---------------------------------------------------------------------------
* pump.spice: six-stage cross-coupled charge pump, boosted gates
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* One stage
* ---------------------------------------------------------------------------
* Every switch gate swings from its own MIM boost node, so it sees the clock
* swing plus a DC step taken from the chain, about 0.75 V of drive at 0.40 V
* clocks instead of the 0.37 V that a flying node gives. The nfet boost nodes
* are clamped from below to upper (the next stage output), the pfet boost
* nodes from above to in. Each output pfet sits in its own n-well outside the
* deep n-well, switched to the higher of its flying node and out, so that no
* drain forward-biases its well. Every MIM has its top plate on the inner
* node and its bottom plate on the clock, which drives the plate's
* parasitic. The cell is drawn, so wells, wires and plates load their nodes
* through its extraction (capacitance only). The p-well is a port because the seventh stage ties it to its input (design notes, section 4.16).
.subckt pumpstage in out upper pwell clk clkb vss wfly=12 wboostn=6 wboostp=9

* flying capacitors, 288 fF a side at 12 um
xcap_a    flying_a  clk       sky130_fd_pr__cap_mim_m3_1  w={wfly}    l={wfly}
xcap_b    flying_b  clkb      sky130_fd_pr__cap_mim_m3_1  w={wfly}    l={wfly}

* nfet boost capacitors, 72 fF a side
* About seven times the 10 fF of nfet gate and clamp on each node.
xcn_a     ngate_a   clkb      sky130_fd_pr__cap_mim_m3_1  w={wboostn} l={wboostn}
xcn_b     ngate_b   clk       sky130_fd_pr__cap_mim_m3_1  w={wboostn} l={wboostn}

* pfet boost capacitors, 162 fF a side
* About five times the 30 fF of pfet gate and clamp on each node.
xcp_a     pgate_a   clkb      sky130_fd_pr__cap_mim_m3_1  w={wboostp} l={wboostp}
xcp_b     pgate_b   clk       sky130_fd_pr__cap_mim_m3_1  w={wboostp} l={wboostp}

* input switches
* vgs 0.75 V at ss, 0 C: 3.5 uA/um at 50 mV, so 6 um passes 20 uA peaks
xnfet_a   flying_a  ngate_a   in        pwell     sky130_fd_pr__nfet_01v8_lvt
+ w=6     l=0.15    nf=2      ad=0.87   as=1.74   pd=6.58   ps=13.16
xnfet_b   flying_b  ngate_b   in        pwell     sky130_fd_pr__nfet_01v8_lvt
+ w=6     l=0.15    nf=2      ad=0.87   as=1.74   pd=6.58   ps=13.16

* output switches
* vsg 0.75 V at ss, 0 C: 1.6 uA/um at 50 mV, so 10 um passes 16 uA peaks
xpfet_a   flying_a  pgate_a   out       well_a    sky130_fd_pr__pfet_01v8_lvt
+ w=10    l=0.35    nf=2      ad=1.45   as=2.9    pd=10.58  ps=21.16
xpfet_b   flying_b  pgate_b   out       well_b    sky130_fd_pr__pfet_01v8_lvt
+ w=10    l=0.35    nf=2      ad=1.45   as=2.9    pd=10.58  ps=21.16

* n-well selectors, higher of flying node and out
xwell_a1  well_a    out       flying_a  well_a    sky130_fd_pr__pfet_01v8_lvt
+ w=1     l=0.35    nf=1      ad=0.29   as=0.29   pd=2.58   ps=2.58
xwell_a2  well_a    flying_a  out       well_a    sky130_fd_pr__pfet_01v8_lvt
+ w=1     l=0.35    nf=1      ad=0.29   as=0.29   pd=2.58   ps=2.58
xwell_b1  well_b    out       flying_b  well_b    sky130_fd_pr__pfet_01v8_lvt
+ w=1     l=0.35    nf=1      ad=0.29   as=0.29   pd=2.58   ps=2.58
xwell_b2  well_b    flying_b  out       well_b    sky130_fd_pr__pfet_01v8_lvt
+ w=1     l=0.35    nf=1      ad=0.29   as=0.29   pd=2.58   ps=2.58

* nfet boost clamps to upper
* gate charge only
xnclamp_a ngate_a   ngate_b   upper     pwell     sky130_fd_pr__nfet_01v8_lvt
+ w=1     l=0.15    nf=1      ad=0.29   as=0.29   pd=2.58   ps=2.58
xnclamp_b ngate_b   ngate_a   upper     pwell     sky130_fd_pr__nfet_01v8_lvt
+ w=1     l=0.15    nf=1      ad=0.29   as=0.29   pd=2.58   ps=2.58

* pfet boost clamps to in
xpclamp_a pgate_a   pgate_b   in        in        sky130_fd_pr__pfet_01v8_lvt
+ w=1     l=0.35    nf=1      ad=0.29   as=0.29   pd=2.58   ps=2.58
xpclamp_b pgate_b   pgate_a   in        in        sky130_fd_pr__pfet_01v8_lvt
+ w=1     l=0.35    nf=1      ad=0.29   as=0.29   pd=2.58   ps=2.58

.ends pumpstage

* ---------------------------------------------------------------------------
* Pump
* ---------------------------------------------------------------------------
* A seventh stage with no load lifts topgate one stage gain above vout, as
* the boost level of the top stage. It drives gate charge only, so its flying
* capacitors are 4 um (32 fF). Its p-well sits at its input, vout, because
* at topgate it would forward-bias its flying nodes by 0.6 V at 600 mV. A
* diode-connected nfet from topgate to vout keeps the top gates within their
* 1.8 V rating.
.subckt pump vin clk clkb vout vss
xs1       vin       node1     node2     node1    clk  clkb  vss  pumpstage
xs2       node1     node2     node3     node2    clk  clkb  vss  pumpstage
xs3       node2     node3     node4     node3    clk  clkb  vss  pumpstage
xs4       node3     node4     node5     node4    clk  clkb  vss  pumpstage
xs5       node4     node5     vout      node5    clk  clkb  vss  pumpstage
xs6       node5     vout      topgate   vout     clk  clkb  vss  pumpstage
xs7       vout      topgate   topgate   vout     clk  clkb  vss  pumpstage  wfly=4

* topgate limiter
xlimit    topgate   topgate   vout      vout      sky130_fd_pr__nfet_01v8
+ w=1     l=0.5     nf=1      ad=0.29   as=0.29   pd=2.58   ps=2.58
.ends pump
