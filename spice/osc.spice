* ---------------------------------------------------------------------------
* osc.spice: bulk-switched inductive-load oscillator
* ---------------------------------------------------------------------------
* The pair, the footers, the bias diode and the driver's input device sit in
* one isolated p-well tied to en, which forward-biases the sources by about
* vin while enabled and grounds the well when disabled. The deep n-well sits
* at vin.

.subckt osc vin en vout gb clk clkb vss

* ---------------------------------------------------------------------------
* Sizes
* ---------------------------------------------------------------------------
* pair, about 1 mA peak at a gate of 0.6 V (4 uA/um, tt)
.param wpair  = 300
* 1 pF coupling, gate follows the opposite drain by about 0.85
.param wcross = 22.4
* 37 kohm, 40 ns with the gate node against a 0.6 ns period
.param lbias  = 36
* 6 Mohm from fg, 0.08 uA at vout 1.0 V
.param lref   = 6000
* gate bias 0.52 V at vout 1.0 V (tt), longest lvt model
.param lgbias = 20
* cold-start footer, 0.1 pF on en
.param wfoot1 = 200
* 5.6 mV at 0.5 mA, vgs 1.0 V, ss 0 C (9.6 uA/um at 15 mV). With gb and en
* at their running levels, 140 um dropped 20.0 mV at 300 mV, ff, 70 C and
* 200 um drops 14.9 mV; the en footer adds nothing there (7 nA at vgs 0.26 V).
.param wfoot2 = 200

* ---------------------------------------------------------------------------
* Cross-coupled pair
* ---------------------------------------------------------------------------
* nf=40 fingers of 5 um, drains inside
xpair1   clk   gate1  tail  en  sky130_fd_pr__nfet_01v8_lvt w={wpair} l=0.15 nf=40
+ ad={wpair*0.29*20/40} as={wpair*0.29*21/40} pd={2*20*(wpair/40+0.29)} ps={2*21*(wpair/40+0.29)}
xpair2   clkb  gate2  tail  en  sky130_fd_pr__nfet_01v8_lvt w={wpair} l=0.15 nf=40
+ ad={wpair*0.29*20/40} as={wpair*0.29*21/40} pd={2*20*(wpair/40+0.29)} ps={2*21*(wpair/40+0.29)}

* gate coupling from the opposite drain
xcross1  gate1 clkb   sky130_fd_pr__cap_mim_m3_1 w={wcross} l={wcross}
xcross2  gate2 clk    sky130_fd_pr__cap_mim_m3_1 w={wcross} l={wcross}

* gate bias from gb
xbias1   gb    gate1  vss  sky130_fd_pr__res_high_po_0p35 l={lbias}
xbias2   gb    gate2  vss  sky130_fd_pr__res_high_po_0p35 l={lbias}

* ---------------------------------------------------------------------------
* Gate bias reference
* ---------------------------------------------------------------------------
* At a gate bias of vin the pair can neither start nor sustain below about
* 0.4 V, so the bias comes from fg, which follows vout while en is high.
* A long diode-connected device in the pair's p-well sets it near 0.52 V,
* where the pair runs at about 0.6 to 0.9 mA (tt, 300 mV). gb has no feed
* from en, because at 250 mV such a feed, with gb above en, took most of
* the diode's current and left the pair unable to sustain at ss, 0 C.
xref     fg    gb     vss  sky130_fd_pr__res_high_po_0p35 l={lref}
xgbias   gb    gb     vss   en  sky130_fd_pr__nfet_01v8_lvt w=0.42 l={lgbias} nf=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xgbcap   gb    vss    sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* ---------------------------------------------------------------------------
* Footers
* ---------------------------------------------------------------------------
* cold-start footer on en
xfoot1   tail  en     vss   en  sky130_fd_pr__nfet_01v8_lvt w={wfoot1} l=0.15 nf=20
+ ad={wfoot1*0.29*10/20} as={wfoot1*0.29*11/20} pd={2*10*(wfoot1/20+0.29)} ps={2*11*(wfoot1/20+0.29)}

* running footer on fg, 40 fingers of 5 um
xfoot2   tail  fg     vss   en  sky130_fd_pr__nfet_01v8_lvt w={wfoot2} l=0.15 nf=40
+ ad={wfoot2*0.29*20/40} as={wfoot2*0.29*21/40} pd={2*20*(wfoot2/40+0.29)} ps={2*21*(wfoot2/40+0.29)}

* ---------------------------------------------------------------------------
* Footer gate driver, supplied from vout
* ---------------------------------------------------------------------------
* en against a constant pull-up. 80 um, so that at 250 mV and 70 C, with
* en some 20 mV below vin and vout at 1.2 V, hold sits at 0.03 to 0.10 V
* and fg at vout; with 40 um hold rose to 0.43 to 0.66 V and fg fell 21 mV
* below vout at ss (operating points, vout forced). The width slows the
* stop after en falls: 2.2 us at tt, against 1.6 us with 40 um.
xsense   hold  en     vss   en  sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=16
+ ad=11.6 as=13.05 pd=84.64 ps=95.22

* The pull-up mirrors a native device at vgs = 0, a current that barely
* grows with vout, so the sense device holds fg at vout over the whole
* output range and fg has no second state. A native pull-up with its gate on
* hold stalled near 0.8 V with en low (body effect), so the mirror takes it.
xsink    mirror vss   vss   vss  sky130_fd_pr__nfet_05v0_nvt w=10 l=2 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
xmirror  mirror mirror vout vout sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* Mirrored at 3 to 1, about 11 nA at ss, 0 C against 48 nA of sense at en
* 0.25 V. A larger pull-up would raise hold and its long wire sooner after
* en falls, which takes 2.2 us at tt against the 1 us of row driver_stop,
* but would overcome the sense device at 250 mV, ss, 70 C.
xpull    hold  mirror vout  vout sky130_fd_pr__pfet_01v8_lvt w=3 l=1 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58

* inverter. The nfet holds fg low against the pfet's leakage when en is low
* and vout rests near 0.52 V (600 mV, ff, 70 C): W 4 leaves fg at 0.06 V,
* W 1 left it at 0.39 V, where the 200 um footer and the pair drew 34 uA.
xdrivep  fg    hold   vout  vout sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=2
+ ad=0.58 as=1.16 pd=4.58 ps=9.16
xdriven  fg    hold   vss   vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---------------------------------------------------------------------------
* Wells and wiring
* ---------------------------------------------------------------------------
* The cell is drawn, so the p-well to deep n-well junction, the deep n-well
* to substrate junction and the wire loads come from its extraction
* (capacitance only). The kit's well diodes carry no DC current in ngspice.

.ends
