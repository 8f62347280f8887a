* ---------------------------------------------------------------------------
* pgood.spice: self-biased bandgap power-good detector
* ---------------------------------------------------------------------------

.subckt pgood vout pg vss

* ---------------------------------------------------------------------------
* Resistor core, unit 90 um of res_high_po_0p35 (90 kohm)
* ---------------------------------------------------------------------------
* The comparator trips where nx meets na, at
* vout = VBE(q1) + (rb + 5 r0) / r2 * (VT ln(32) + the pair's offset),
* with the branch currents at 4 to 1 and the emitter areas at 1 to 8.
* An input offset reaches the threshold multiplied by about 5.
* The unit is short because the poly's own capacitance to substrate sets the
* core's time constant. At 180 kohm a unit the string lagged a 65 mV/us ramp
* by about 100 mV.

* r0, two units, the upper unit shorted while pg is high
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

* r2, thirteen units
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
xr2_13 nc12   ne     vss  sky130_fd_pr__res_high_po_0p35  l=90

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
* Core compensation
* ---------------------------------------------------------------------------
* The poly's distributed capacitance alone delays nx - na by about 400 ns
* on a 0.2 mV/ns ramp. This capacitor from vout to nx cancels that lag,
* as in a compensated probe divider.
xcff   vout   nx     sky130_fd_pr__cap_mim_m3_1  w=5 l=5

* ---------------------------------------------------------------------------
* Comparator
* ---------------------------------------------------------------------------
* tail biased from na, about 0.5 uA at the trip point for the snap time
xmt    ns   na   vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=4   ad=0.12 as=0.12 pd=1.42 ps=1.42

* Input pair in 4/2 units, three on na and two on nx. The 3 to 2 ratio is
* a built-in offset of about 14 mV that holds pg low while nx - na is near
* zero at low vout. The r2 ratio absorbs it.
xm1_1  oa   na   ns   vss  sky130_fd_pr__nfet_01v8_lvt  w=4 l=2  ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1_2  oa   na   ns   vss  sky130_fd_pr__nfet_01v8_lvt  w=4 l=2  ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1_3  oa   na   ns   vss  sky130_fd_pr__nfet_01v8_lvt  w=4 l=2  ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2_1  ox   nx   ns   vss  sky130_fd_pr__nfet_01v8_lvt  w=4 l=2  ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2_2  ox   nx   ns   vss  sky130_fd_pr__nfet_01v8_lvt  w=4 l=2  ad=1.16 as=1.16 pd=8.58 ps=8.58

* Regenerative load in 0.5/1 units, four diode cells and four plus one
* 0.42/1 cross-coupled a side, a ratio near 1.2 for about 6 mV of
* hysteresis each way at the input, below the built-in offset. Small
* cells keep the latch nodes near 40 fF, which sets the snap time.
xmda_1 oa   oa   vout vout  sky130_fd_pr__pfet_01v8_lvt  w=0.5 l=1  ad=0.14 as=0.14 pd=1.58 ps=1.58
xmda_2 oa   oa   vout vout  sky130_fd_pr__pfet_01v8_lvt  w=0.5 l=1  ad=0.14 as=0.14 pd=1.58 ps=1.58
xmda_3 oa   oa   vout vout  sky130_fd_pr__pfet_01v8_lvt  w=0.5 l=1  ad=0.14 as=0.14 pd=1.58 ps=1.58
xmda_4 oa   oa   vout vout  sky130_fd_pr__pfet_01v8_lvt  w=0.5 l=1  ad=0.14 as=0.14 pd=1.58 ps=1.58
xmca_1 oa   ox   vout vout  sky130_fd_pr__pfet_01v8_lvt  w=0.5 l=1  ad=0.14 as=0.14 pd=1.58 ps=1.58
xmca_2 oa   ox   vout vout  sky130_fd_pr__pfet_01v8_lvt  w=0.5 l=1  ad=0.14 as=0.14 pd=1.58 ps=1.58
xmca_3 oa   ox   vout vout  sky130_fd_pr__pfet_01v8_lvt  w=0.5 l=1  ad=0.14 as=0.14 pd=1.58 ps=1.58
xmca_4 oa   ox   vout vout  sky130_fd_pr__pfet_01v8_lvt  w=0.5 l=1  ad=0.14 as=0.14 pd=1.58 ps=1.58
xmca_5 oa   ox   vout vout  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=1  ad=0.12 as=0.12 pd=1.42 ps=1.42
xmdx_1 ox   ox   vout vout  sky130_fd_pr__pfet_01v8_lvt  w=0.5 l=1  ad=0.14 as=0.14 pd=1.58 ps=1.58
xmdx_2 ox   ox   vout vout  sky130_fd_pr__pfet_01v8_lvt  w=0.5 l=1  ad=0.14 as=0.14 pd=1.58 ps=1.58
xmdx_3 ox   ox   vout vout  sky130_fd_pr__pfet_01v8_lvt  w=0.5 l=1  ad=0.14 as=0.14 pd=1.58 ps=1.58
xmdx_4 ox   ox   vout vout  sky130_fd_pr__pfet_01v8_lvt  w=0.5 l=1  ad=0.14 as=0.14 pd=1.58 ps=1.58
xmcx_1 ox   oa   vout vout  sky130_fd_pr__pfet_01v8_lvt  w=0.5 l=1  ad=0.14 as=0.14 pd=1.58 ps=1.58
xmcx_2 ox   oa   vout vout  sky130_fd_pr__pfet_01v8_lvt  w=0.5 l=1  ad=0.14 as=0.14 pd=1.58 ps=1.58
xmcx_3 ox   oa   vout vout  sky130_fd_pr__pfet_01v8_lvt  w=0.5 l=1  ad=0.14 as=0.14 pd=1.58 ps=1.58
xmcx_4 ox   oa   vout vout  sky130_fd_pr__pfet_01v8_lvt  w=0.5 l=1  ad=0.14 as=0.14 pd=1.58 ps=1.58
xmcx_5 ox   oa   vout vout  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=1  ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---------------------------------------------------------------------------
* Gain stage and output
* ---------------------------------------------------------------------------
* Push-pull from both sides of the latch, two cells against four in each
* diode. The na side's mirror pulls n2 down and the nx side's pfet pulls
* it up, so n2 follows the latch state and draws no current in the high
* state.
xmg_1  n2   ox   vout vout  sky130_fd_pr__pfet_01v8_lvt  w=0.5 l=1  ad=0.14 as=0.14 pd=1.58 ps=1.58
xmg_2  n2   ox   vout vout  sky130_fd_pr__pfet_01v8_lvt  w=0.5 l=1  ad=0.14 as=0.14 pd=1.58 ps=1.58
xmh_1  nm   oa   vout vout  sky130_fd_pr__pfet_01v8_lvt  w=0.5 l=1  ad=0.14 as=0.14 pd=1.58 ps=1.58
xmh_2  nm   oa   vout vout  sky130_fd_pr__pfet_01v8_lvt  w=0.5 l=1  ad=0.14 as=0.14 pd=1.58 ps=1.58
xmm    nm   nm   vss  vss   sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=1  ad=0.12 as=0.12 pd=1.42 ps=1.42
xms    n2   nm   vss  vss   sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=1  ad=0.12 as=0.12 pd=1.42 ps=1.42

* small first inverter, n2 has only the mirror current to slew it
xm7    pgb  n2   vout vout  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm8    pgb  n2   vss  vss   sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm9    pg   pgb  vout vout  sky130_fd_pr__pfet_01v8_lvt  w=1 l=0.5     ad=0.29 as=0.29 pd=2.58 ps=2.58
xm10   pg   pgb  vss  vss   sky130_fd_pr__nfet_01v8_lvt  w=2 l=0.5     ad=0.58 as=0.58 pd=4.58 ps=4.58

* Gate capacitors that hold pg low while vout ramps below the range where
* leakage alone could set it
xcpgb  vout pgb  vout vout  sky130_fd_pr__pfet_01v8_lvt  w=2 l=2  ad=0.58 as=0.58 pd=4.58 ps=4.58
xcpg   vss  pg   vss  vss   sky130_fd_pr__nfet_01v8_lvt  w=4 l=4  ad=1.16 as=1.16 pd=8.58 ps=8.58

* Hysteresis switch, shorts the upper unit of r0. Its gate comes from pg
* through one more inverter, so that the loop passes through pg and a
* state set on pg by the benches holds the whole detector.
xm11   pgd  pg   vout vout  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm12   pgd  pg   vss  vss   sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmsw   nr2  pgd  vout vout  sky130_fd_pr__pfet_01v8_lvt  w=1 l=0.35    ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends pgood
