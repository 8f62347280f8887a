* ---------------------------------------------------------------------------
* pgood.spice: self-biased bandgap power-good detector
* ---------------------------------------------------------------------------

.subckt pgood vout pg vss

* ---------------------------------------------------------------------------
* Resistor core, res_high_po_0p35
* ---------------------------------------------------------------------------
* The comparator trips where nx meets na, at
* vout = VBE(q1) + (rb + 5 r0) / r2 * (VT ln(32) + the preamplifier's offset),
* with the branch currents at 4 to 1 and the emitter areas at 1 to 8.
* An input offset reaches the threshold multiplied by about 2.9. The units
* are short because the poly's own capacitance to substrate sets the core's
* time constant.

* r0, three units of 86 um, shorted while pg is high (the hysteresis)
xr0_1   vout   nr1    vss  sky130_fd_pr__res_high_po_0p35  l=86
xr0_2   nr1    nr2    vss  sky130_fd_pr__res_high_po_0p35  l=86
xr0_3   nr2    nt     vss  sky130_fd_pr__res_high_po_0p35  l=86

* ra, four units of 160 um
xra_1   nt     nq1    vss  sky130_fd_pr__res_high_po_0p35  l=160
xra_2   nq1    nq2    vss  sky130_fd_pr__res_high_po_0p35  l=160
xra_3   nq2    nq3    vss  sky130_fd_pr__res_high_po_0p35  l=160
xra_4   nq3    na     vss  sky130_fd_pr__res_high_po_0p35  l=160

* rb, 16 units, four times ra
xrb_1   nt     nb1    vss  sky130_fd_pr__res_high_po_0p35  l=160
xrb_2   nb1    nb2    vss  sky130_fd_pr__res_high_po_0p35  l=160
xrb_3   nb2    nb3    vss  sky130_fd_pr__res_high_po_0p35  l=160
xrb_4   nb3    nb4    vss  sky130_fd_pr__res_high_po_0p35  l=160
xrb_5   nb4    nb5    vss  sky130_fd_pr__res_high_po_0p35  l=160
xrb_6   nb5    nb6    vss  sky130_fd_pr__res_high_po_0p35  l=160
xrb_7   nb6    nb7    vss  sky130_fd_pr__res_high_po_0p35  l=160
xrb_8   nb7    nb8    vss  sky130_fd_pr__res_high_po_0p35  l=160
xrb_9   nb8    nb9    vss  sky130_fd_pr__res_high_po_0p35  l=160
xrb_10  nb9    nb10   vss  sky130_fd_pr__res_high_po_0p35  l=160
xrb_11  nb10   nb11   vss  sky130_fd_pr__res_high_po_0p35  l=160
xrb_12  nb11   nb12   vss  sky130_fd_pr__res_high_po_0p35  l=160
xrb_13  nb12   nb13   vss  sky130_fd_pr__res_high_po_0p35  l=160
xrb_14  nb13   nb14   vss  sky130_fd_pr__res_high_po_0p35  l=160
xrb_15  nb14   nb15   vss  sky130_fd_pr__res_high_po_0p35  l=160
xrb_16  nb15   nx     vss  sky130_fd_pr__res_high_po_0p35  l=160

* r2, thirteen units of 103 um
xr2_1   nx     nc1    vss  sky130_fd_pr__res_high_po_0p35  l=103
xr2_2   nc1    nc2    vss  sky130_fd_pr__res_high_po_0p35  l=103
xr2_3   nc2    nc3    vss  sky130_fd_pr__res_high_po_0p35  l=103
xr2_4   nc3    nc4    vss  sky130_fd_pr__res_high_po_0p35  l=103
xr2_5   nc4    nc5    vss  sky130_fd_pr__res_high_po_0p35  l=103
xr2_6   nc5    nc6    vss  sky130_fd_pr__res_high_po_0p35  l=103
xr2_7   nc6    nc7    vss  sky130_fd_pr__res_high_po_0p35  l=103
xr2_8   nc7    nc8    vss  sky130_fd_pr__res_high_po_0p35  l=103
xr2_9   nc8    nc9    vss  sky130_fd_pr__res_high_po_0p35  l=103
xr2_10  nc9    nc10   vss  sky130_fd_pr__res_high_po_0p35  l=103
xr2_11  nc10   nc11   vss  sky130_fd_pr__res_high_po_0p35  l=103
xr2_12  nc11   nc12   vss  sky130_fd_pr__res_high_po_0p35  l=103
xr2_13  nc12   ne     vss  sky130_fd_pr__res_high_po_0p35  l=103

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
* on a 0.2 mV/ns ramp. These capacitors from vout and nt to nx cancel that
* lag, as in a compensated probe divider.
xcff   vout nx   sky130_fd_pr__cap_mim_m3_1  w=5.5 l=5.5
xcff2  nt   nx   sky130_fd_pr__cap_mim_m3_1  w=5.5 l=5.5

* ---------------------------------------------------------------------------
* Start-up charge
* ---------------------------------------------------------------------------
* From rest the q2 junctions and the rb, r2 poly charge through about
* 3.6 Mohm, and without help ne and nx lag by 60 to 240 mV when vout crosses
* the threshold on a 1.5 mV/ns ramp. Three pfets charge ne, nx and na from
* feed until the sensor finds nx about 10 to 20 mV below its settled level.
* Only xcsense lifts sense, so the charge stays off at DC and on a settled
* core.
* The chargers' source is feed, which drops to vss when the charge ends,
* because the three lvt pfets at zero gate drive would leak 2 nA into the
* core at ff, 70 C. na is charged too because it also lags on fast ramps.
* Without its charger pg rose at 0.937 V, below the 0.962 V threshold, on a
* 4 mV/ns ramp at ff, 70 C.

* 34 fF, several times the gates on sense
xcsense   vout  sense  sky130_fd_pr__cap_mim_m3_1  w=4 l=4

* Sensor on nx, 0.6 / 1 um. The lvt threshold falls more slowly with
* temperature than the core levels, so the charge ends late when hot. A
* 0.42 um sensor on ne let pg rise at 0.878 V, and one on nx at 0.908 V,
* on a 1 mV/ns ramp at ss, 70 C.
xmsense   sense nx    vss  vss   sky130_fd_pr__nfet_01v8_lvt  w=0.6 l=1 ad=0.174 as=0.174 pd=1.78 ps=1.78

* stop is high once the charge ends, long pull-down for its leakage
xmstop_p  stop  sense vout vout  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmstop_n  stop  sense vss  vss   sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* feed, 3 / 1 um so that it carries the chargers' current at ss, 0 C and
* leaks only 3 nA to vss at ff, 70 C
xmfeed_p  feed  stop  vout vout  sky130_fd_pr__pfet_01v8_lvt  w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmfeed_n  feed  stop  vss  vss   sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* chargers, ne's for the q2 junctions, nx's so that nx arrives near its
* level with ne, and na's the smallest because q1 carries four times the
* q2 current
xmcharge_e  ne  stop  feed vout  sky130_fd_pr__pfet_01v8_lvt  w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcharge_x  nx  stop  feed vout  sky130_fd_pr__pfet_01v8_lvt  w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmcharge_a  na  stop  feed vout  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---------------------------------------------------------------------------
* Preamplifier
* ---------------------------------------------------------------------------
* Resistor loads match to 0.3%, far better than any pfet load at this
* current, so the preamplifier's offset is the pair's alone. Its gain of
* about 6 (0.11 uA a side, 1.9 Mohm) divides the decision stage's offset.
* The load is kept short because R times the poly's own capacitance
* (0.037 fF/um) sets the preamplifier's time constant.

* tail, 1.1 Mohm, about 0.23 uA at the trip (ns near 0.26 V)
xrt_1   ns     nu1    vss  sky130_fd_pr__res_high_po_0p35  l=100
xrt_2   nu1    nu2    vss  sky130_fd_pr__res_high_po_0p35  l=100
xrt_3   nu2    nu3    vss  sky130_fd_pr__res_high_po_0p35  l=100
xrt_4   nu3    nu4    vss  sky130_fd_pr__res_high_po_0p35  l=100
xrt_5   nu4    nu5    vss  sky130_fd_pr__res_high_po_0p35  l=100
xrt_6   nu5    nu6    vss  sky130_fd_pr__res_high_po_0p35  l=100
xrt_7   nu6    nu7    vss  sky130_fd_pr__res_high_po_0p35  l=100
xrt_8   nu7    nu8    vss  sky130_fd_pr__res_high_po_0p35  l=100
xrt_9   nu8    nu9    vss  sky130_fd_pr__res_high_po_0p35  l=100
xrt_10  nu9    nu10   vss  sky130_fd_pr__res_high_po_0p35  l=100
xrt_11  nu10   nu11   vss  sky130_fd_pr__res_high_po_0p35  l=100
xrt_12  nu11   vss    vss  sky130_fd_pr__res_high_po_0p35  l=100

* Input pair in 4/2 units, three on na and two on nx. The 3 to 2 ratio is
* a built-in offset of about 14 mV that holds pg low while nx - na is near
* zero at low vout. The r2 ratio absorbs it. Weak inversion (gm/ID near 30
* at L = 2 um) and 24 um2 a side keep the pair's offset near 3 mV.
xm1_1  oa   na   ns   vss   sky130_fd_pr__nfet_01v8_lvt  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1_2  oa   na   ns   vss   sky130_fd_pr__nfet_01v8_lvt  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1_3  oa   na   ns   vss   sky130_fd_pr__nfet_01v8_lvt  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2_1  ox   nx   ns   vss   sky130_fd_pr__nfet_01v8_lvt  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2_2  ox   nx   ns   vss   sky130_fd_pr__nfet_01v8_lvt  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* loads, 1.9 Mohm a side of res_xhigh_po, whose 2 kohm/sq needs an eighth
* of the length and capacitance of res_high_po for the same value
xrla_1  vout   nla1   vss  sky130_fd_pr__res_xhigh_po_0p35  l=88
xrla_2  nla1   nla2   vss  sky130_fd_pr__res_xhigh_po_0p35  l=88
xrla_3  nla2   oa     vss  sky130_fd_pr__res_xhigh_po_0p35  l=88
xrlx_1  vout   nlx1   vss  sky130_fd_pr__res_xhigh_po_0p35  l=88
xrlx_2  nlx1   nlx2   vss  sky130_fd_pr__res_xhigh_po_0p35  l=88
xrlx_3  nlx2   ox     vss  sky130_fd_pr__res_xhigh_po_0p35  l=88

* ---------------------------------------------------------------------------
* Decision stage
* ---------------------------------------------------------------------------
* tail, 1.8 Mohm, about 0.17 uA at the trip
xrt2_1  nd     nv1    vss  sky130_fd_pr__res_high_po_0p35  l=140
xrt2_2  nv1    nv2    vss  sky130_fd_pr__res_high_po_0p35  l=140
xrt2_3  nv2    nv3    vss  sky130_fd_pr__res_high_po_0p35  l=140
xrt2_4  nv3    nv4    vss  sky130_fd_pr__res_high_po_0p35  l=140
xrt2_5  nv4    nv5    vss  sky130_fd_pr__res_high_po_0p35  l=140
xrt2_6  nv5    nv6    vss  sky130_fd_pr__res_high_po_0p35  l=140
xrt2_7  nv6    nv7    vss  sky130_fd_pr__res_high_po_0p35  l=140
xrt2_8  nv7    nv8    vss  sky130_fd_pr__res_high_po_0p35  l=140
xrt2_9  nv8    nv9    vss  sky130_fd_pr__res_high_po_0p35  l=140
xrt2_10 nv9    nv10   vss  sky130_fd_pr__res_high_po_0p35  l=140
xrt2_11 nv10   nv11   vss  sky130_fd_pr__res_high_po_0p35  l=140
xrt2_12 nv11   nv12   vss  sky130_fd_pr__res_high_po_0p35  l=140
xrt2_13 nv12   nv13   vss  sky130_fd_pr__res_high_po_0p35  l=140
xrt2_14 nv13   vss    vss  sky130_fd_pr__res_high_po_0p35  l=140


* Pair of 1/1 units, two on ox against one on oa, so that n3 is low with
* equal inputs (vout below about 0.5 V, where the preamplifier is off).
* Small gates keep the preamplifier's nodes light.
xm3_1  nk   oa   nd   vss   sky130_fd_pr__nfet_01v8_lvt  w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4_1  n3   ox   nd   vss   sky130_fd_pr__nfet_01v8_lvt  w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4_2  n3   ox   nd   vss   sky130_fd_pr__nfet_01v8_lvt  w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Mirror at about 85 nA, VSG near 0.43 V, gm/ID near 18 against 30 in the
* pair, so its mismatch reaches the input at about half. 4 um2 a side is
* the size past which the mismatch gain no longer pays for the slower nk.
xm5    nk   nk   vout vout  sky130_fd_pr__pfet_01v8_lvt  w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm6    n3   nk   vout vout  sky130_fd_pr__pfet_01v8_lvt  w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------------------
* Output
* ---------------------------------------------------------------------------
xm7    pgb  n3   vout vout  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm8    pgb  n3   vss  vss   sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* long pull-up, a 1 / 0.5 um lvt pfet leaked enough at ff, 70 C to raise pg
* from vout = 0.2 V
xm9    pg   pgb  vout vout  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm10   pg   pgb  vss  vss   sky130_fd_pr__nfet_01v8_lvt  w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Gate capacitors that hold pg low while vout ramps below the range where
* leakage alone could set it
xcpgb  vout pgb  vout vout  sky130_fd_pr__pfet_01v8_lvt  w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcpg   vss  pg   vss  vss   sky130_fd_pr__nfet_01v8_lvt  w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Hysteresis switch, shorts r0. Its gate comes from pg through one more
* inverter, so that the loop passes through pg and a state set on pg by
* the benches holds the whole detector.
xm11   pgd  pg   vout vout  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm12   pgd  pg   vss  vss   sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmsw   nt   pgd  vout vout  sky130_fd_pr__pfet_01v8_lvt  w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads
cwire_a  oa   vss  2f
cwire_x  ox   vss  2f
cwire_k  nk   vss  1f
cwire_3  n3   vss  1f
cwire_pg pg   vss  2f
cwire_s  sense vss 1f
cwire_t  stop vss  1f
cwire_f  feed vss  2f

.ends pgood
