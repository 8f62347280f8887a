* ---------------------------------------------------------------------------
* pgood.spice: self-biased bandgap power-good detector
* ---------------------------------------------------------------------------

.subckt pgood vout pg vss

* ---------------------------------------------------------------------------
* Resistor core, unit 90 um of res_high_po_0p35 (90 kohm)
* ---------------------------------------------------------------------------
* The comparator trips where nx meets na, at
* vout = VBE(q1) + (rb + 5 r0) / r2 * VT ln(32) plus the mirror's fixed
* offset, with the branch currents at 4 to 1 and the emitter areas at 1 to 8.
* An input offset reaches the threshold multiplied by about 5.
* The unit is short because the poly's own capacitance to substrate sets the
* core's time constant. At 180 kohm a unit the string lagged a 65 mV/us ramp
* by about 100 mV.

* r0, two units, the upper half unit shorted while pg is high
xr0_1  vout   nr1    vss  sky130_fd_pr__res_high_po_0p35  l=45
xr0_2  nr1    nr2    vss  sky130_fd_pr__res_high_po_0p35  l=45
xr0_3  nr2    nt     vss  sky130_fd_pr__res_high_po_0p35  l=90

* ra, seven units
xra_1  nt     nq1    vss  sky130_fd_pr__res_high_po_0p35  l=90
xra_2  nq1    nq2    vss  sky130_fd_pr__res_high_po_0p35  l=90
xra_3  nq2    nq3    vss  sky130_fd_pr__res_high_po_0p35  l=90
xra_4  nq3    nq4    vss  sky130_fd_pr__res_high_po_0p35  l=90
xra_5  nq4    nq5    vss  sky130_fd_pr__res_high_po_0p35  l=90
xra_6  nq5    nq6    vss  sky130_fd_pr__res_high_po_0p35  l=90
xra_7  nq6    na     vss  sky130_fd_pr__res_high_po_0p35  l=90

* rb, 28 units, four times ra
xrb_1  nt     nb1    vss  sky130_fd_pr__res_high_po_0p35  l=90
xrb_2  nb1    nb2    vss  sky130_fd_pr__res_high_po_0p35  l=90
xrb_3  nb2    nb3    vss  sky130_fd_pr__res_high_po_0p35  l=90
xrb_4  nb3    nb4    vss  sky130_fd_pr__res_high_po_0p35  l=90
xrb_5  nb4    nb5    vss  sky130_fd_pr__res_high_po_0p35  l=90
xrb_6  nb5    nb6    vss  sky130_fd_pr__res_high_po_0p35  l=90
xrb_7  nb6    nb7    vss  sky130_fd_pr__res_high_po_0p35  l=90
xrb_8  nb7    nb8    vss  sky130_fd_pr__res_high_po_0p35  l=90
xrb_9  nb8    nb9    vss  sky130_fd_pr__res_high_po_0p35  l=90
xrb_10 nb9    nb10   vss  sky130_fd_pr__res_high_po_0p35  l=90
xrb_11 nb10   nb11   vss  sky130_fd_pr__res_high_po_0p35  l=90
xrb_12 nb11   nb12   vss  sky130_fd_pr__res_high_po_0p35  l=90
xrb_13 nb12   nb13   vss  sky130_fd_pr__res_high_po_0p35  l=90
xrb_14 nb13   nb14   vss  sky130_fd_pr__res_high_po_0p35  l=90
xrb_15 nb14   nb15   vss  sky130_fd_pr__res_high_po_0p35  l=90
xrb_16 nb15   nb16   vss  sky130_fd_pr__res_high_po_0p35  l=90
xrb_17 nb16   nb17   vss  sky130_fd_pr__res_high_po_0p35  l=90
xrb_18 nb17   nb18   vss  sky130_fd_pr__res_high_po_0p35  l=90
xrb_19 nb18   nb19   vss  sky130_fd_pr__res_high_po_0p35  l=90
xrb_20 nb19   nb20   vss  sky130_fd_pr__res_high_po_0p35  l=90
xrb_21 nb20   nb21   vss  sky130_fd_pr__res_high_po_0p35  l=90
xrb_22 nb21   nb22   vss  sky130_fd_pr__res_high_po_0p35  l=90
xrb_23 nb22   nb23   vss  sky130_fd_pr__res_high_po_0p35  l=90
xrb_24 nb23   nb24   vss  sky130_fd_pr__res_high_po_0p35  l=90
xrb_25 nb24   nb25   vss  sky130_fd_pr__res_high_po_0p35  l=90
xrb_26 nb25   nb26   vss  sky130_fd_pr__res_high_po_0p35  l=90
xrb_27 nb26   nb27   vss  sky130_fd_pr__res_high_po_0p35  l=90
xrb_28 nb27   nx     vss  sky130_fd_pr__res_high_po_0p35  l=90

* r2, fourteen units
xr2_1  nx     nc1    vss  sky130_fd_pr__res_high_po_0p35  l=90
xr2_2  nc1    nc2    vss  sky130_fd_pr__res_high_po_0p35  l=90
xr2_3  nc2    nc3    vss  sky130_fd_pr__res_high_po_0p35  l=90
xr2_4  nc3    nc4    vss  sky130_fd_pr__res_high_po_0p35  l=90
xr2_5  nc4    nc5    vss  sky130_fd_pr__res_high_po_0p35  l=90
xr2_6  nc5    nc6    vss  sky130_fd_pr__res_high_po_0p35  l=90
xr2_7  nc6    nc7    vss  sky130_fd_pr__res_high_po_0p35  l=90
xr2_8  nc7    nc8    vss  sky130_fd_pr__res_high_po_0p35  l=90
xr2_9  nc8    nc9    vss  sky130_fd_pr__res_high_po_0p35  l=90
xr2_10 nc9    nc10   vss  sky130_fd_pr__res_high_po_0p35  l=90
xr2_11 nc10   nc11   vss  sky130_fd_pr__res_high_po_0p35  l=90
xr2_12 nc11   nc12   vss  sky130_fd_pr__res_high_po_0p35  l=90
xr2_13 nc12   nc13   vss  sky130_fd_pr__res_high_po_0p35  l=90
xr2_14 nc13   ne     vss  sky130_fd_pr__res_high_po_0p35  l=90

* ---------------------------------------------------------------------------
* Junctions, 1 and 8 separate cells
* ---------------------------------------------------------------------------
xq1    vss  vss  na   sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_1  vss  vss  ne   sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_2  vss  vss  ne   sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_3  vss  vss  ne   sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_4  vss  vss  ne   sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_5  vss  vss  ne   sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_6  vss  vss  ne   sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_7  vss  vss  ne   sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_8  vss  vss  ne   sky130_fd_pr__pnp_05v5_W3p40L3p40

* ---------------------------------------------------------------------------
* Comparator
* ---------------------------------------------------------------------------
* tail biased from na, about 0.3 uA at the trip point
xmt    ns   na   vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=8   ad=0.12 as=0.12 pd=1.42 ps=1.42

* input pair, 16 um2 each for 1.4 mV sigma, gm/ID near 25
* output side on nx, so o1 falls above the threshold
xm1    d1   na   ns   vss  sky130_fd_pr__nfet_01v8_lvt  w=8 l=2  nf=2  ad=1.16 as=2.32 pd=9.16 ps=18.32
xm2    o1   nx   ns   vss  sky130_fd_pr__nfet_01v8_lvt  w=8 l=2  nf=2  ad=1.16 as=2.32 pd=9.16 ps=18.32

* Degenerated mirror at 1 to 1.5 in 2 um units. The excess pulls o1 high
* while the pair is balanced, which holds pg low below the working range.
* It costs a fixed input offset near 14 mV, absorbed in the r2 ratio. The
* degeneration (gm R near 1.2) halves the pfets' 5 mV sigma as seen at the
* input. More of it starves the pair below 0.8 V at ss and 0 C.
xrd1   vout  p1  vss  sky130_fd_pr__res_high_po_0p35  l=400
xrd2   vout  p2  vss  sky130_fd_pr__res_high_po_0p35  l=267
xm3_1  d1   d1   p1   p1    sky130_fd_pr__pfet_01v8_lvt  w=2 l=2  ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3_2  d1   d1   p1   p1    sky130_fd_pr__pfet_01v8_lvt  w=2 l=2  ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4_1  o1   d1   p2   p2    sky130_fd_pr__pfet_01v8_lvt  w=2 l=2  ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4_2  o1   d1   p2   p2    sky130_fd_pr__pfet_01v8_lvt  w=2 l=2  ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4_3  o1   d1   p2   p2    sky130_fd_pr__pfet_01v8_lvt  w=2 l=2  ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------------------
* Output and hysteresis
* ---------------------------------------------------------------------------
* Below its working range the pair carries almost nothing and o1 rests near
* d1, well above the low threshold of this skewed inverter, so pg stays low.
xm5    n1   o1   vout vout  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42
xm6    n1   o1   vss  vss   sky130_fd_pr__nfet_01v8_lvt  w=2 l=0.5     ad=0.58 as=0.58 pd=4.58 ps=4.58
xm7    pgb  n1   vout vout  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42
xm8    pgb  n1   vss  vss   sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.5     ad=0.29 as=0.29 pd=2.58 ps=2.58
xm9    pg   pgb  vout vout  sky130_fd_pr__pfet_01v8_lvt  w=1 l=0.5     ad=0.29 as=0.29 pd=2.58 ps=2.58
xm10   pg   pgb  vss  vss   sky130_fd_pr__nfet_01v8_lvt  w=2 l=0.5     ad=0.58 as=0.58 pd=4.58 ps=4.58

* Gate capacitors that hold each stage's state while vout ramps below the
* range where leakage alone could set it
xcn1   vss  n1   vss  vss   sky130_fd_pr__nfet_01v8_lvt  w=2 l=2  ad=0.58 as=0.58 pd=4.58 ps=4.58
xcpgb  vout pgb  vout vout  sky130_fd_pr__pfet_01v8_lvt  w=2 l=2  ad=0.58 as=0.58 pd=4.58 ps=4.58
xcpg   vss  pg   vss  vss   sky130_fd_pr__nfet_01v8_lvt  w=4 l=4  ad=1.16 as=1.16 pd=8.58 ps=8.58

* hysteresis switch, shorts 45 um of r0
xmh    nr1  pgb  vout vout  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends pgood
