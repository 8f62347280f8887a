* ---------------------------------------------------------------------------
* coldstart.spice: native cold-start pair with a negative footer gate
* ---------------------------------------------------------------------------
* A native device still conducts at vgs = 0, so the footer gate ng is pumped
* below ground whenever the pair must be off. The only DC path from the
* positive side into ng is rng, a resistor, because a transistor there would
* take the negative node as its source and conduct. ng rises with the supply
* step through a capacitor from vin, since rng alone takes microseconds.

.subckt coldstart vin en vout pg clk clkb vss

* ---------------------------------------------------------------------------
* Sizes
* ---------------------------------------------------------------------------
* shortest native model
.param lpair  = 0.9
* 6 pF against about 0.3 pF of gate, so the gates swing nearly as far as
* the drains. At ff, 70 C the start swing rose from 0.80 to 1.07 x vin going
* from 1.5 to 6 pF, because the conducting side leaves triode sooner.
.param wcross = 55
* 40 kohm, 0.25 us with the coupling capacitor against a 0.9 ns period
.param lbias  = 36
* shortest native model, for the least gate charge on ng
.param lfoot  = 0.9
* 200 kohm, 1.3 uA of pump load at 600 mV against 0.3 us to recover on en
.param lrng   = 180
* ring, about 9 MHz at 600 mV, ff, 70 C
.param lring  = 2
* 800 fF flying capacitors
.param wfly   = 20
* 20 pF against about 2 pF of footer gate and wiring, so ng starts at
* 0.91 x vin, above en, which the strap and the p-well bring only to about
* 0.6 x vin at the step. The footer loses a factor near 2.6 of current per
* 35 mV of ng at ss, 0 C, and 9.8 pF (0.83 x vin) gave a start swing of
* 0.90 x vin there.
.param wlift  = 100

* ---------------------------------------------------------------------------
* Native pair
* ---------------------------------------------------------------------------
* 300 um a side, repeats of the largest binned native (ten 10 um fingers),
* 6.1 mS and 0.28 mA a side at 245 mV, ss, 0 C over the footer (operating
* point with the drains at vin)
xpair1a  clk   gate1  tail  vss  sky130_fd_pr__nfet_05v0_nvt w=100 l={lpair} nf=10
+ ad=14.5 as=15.95 pd=202.9 ps=223.2
xpair1b  clk   gate1  tail  vss  sky130_fd_pr__nfet_05v0_nvt w=100 l={lpair} nf=10
+ ad=14.5 as=15.95 pd=202.9 ps=223.2
xpair1c  clk   gate1  tail  vss  sky130_fd_pr__nfet_05v0_nvt w=100 l={lpair} nf=10
+ ad=14.5 as=15.95 pd=202.9 ps=223.2
xpair2a  clkb  gate2  tail  vss  sky130_fd_pr__nfet_05v0_nvt w=100 l={lpair} nf=10
+ ad=14.5 as=15.95 pd=202.9 ps=223.2
xpair2b  clkb  gate2  tail  vss  sky130_fd_pr__nfet_05v0_nvt w=100 l={lpair} nf=10
+ ad=14.5 as=15.95 pd=202.9 ps=223.2
xpair2c  clkb  gate2  tail  vss  sky130_fd_pr__nfet_05v0_nvt w=100 l={lpair} nf=10
+ ad=14.5 as=15.95 pd=202.9 ps=223.2

* gate coupling from the opposite drain
xcross1  gate1 clkb   sky130_fd_pr__cap_mim_m3_1 w={wcross} l={wcross}
xcross2  gate2 clk    sky130_fd_pr__cap_mim_m3_1 w={wcross} l={wcross}

* Gates are biased from vin, not en, so that en carries no gate charge. The
* footer alone cuts the stack.
xbias1   vin   gate1  vss  sky130_fd_pr__res_high_po_0p35 l={lbias}
xbias2   vin   gate2  vss  sky130_fd_pr__res_high_po_0p35 l={lbias}

* ---------------------------------------------------------------------------
* Footer
* ---------------------------------------------------------------------------
* 1600 um, 11 mV of tail at ss, 0 C, so the pair keeps 75% of the current
* it has with its sources grounded. 0.15 uA at ff, 70 C with ng at -0.27 V.
xfoot1   tail  ng     vss   vss  sky130_fd_pr__nfet_05v0_nvt w=100 l={lfoot} nf=10
+ ad=14.5 as=15.95 pd=202.9 ps=223.2
xfoot2   tail  ng     vss   vss  sky130_fd_pr__nfet_05v0_nvt w=100 l={lfoot} nf=10
+ ad=14.5 as=15.95 pd=202.9 ps=223.2
xfoot3   tail  ng     vss   vss  sky130_fd_pr__nfet_05v0_nvt w=100 l={lfoot} nf=10
+ ad=14.5 as=15.95 pd=202.9 ps=223.2
xfoot4   tail  ng     vss   vss  sky130_fd_pr__nfet_05v0_nvt w=100 l={lfoot} nf=10
+ ad=14.5 as=15.95 pd=202.9 ps=223.2
xfoot5   tail  ng     vss   vss  sky130_fd_pr__nfet_05v0_nvt w=100 l={lfoot} nf=10
+ ad=14.5 as=15.95 pd=202.9 ps=223.2
xfoot6   tail  ng     vss   vss  sky130_fd_pr__nfet_05v0_nvt w=100 l={lfoot} nf=10
+ ad=14.5 as=15.95 pd=202.9 ps=223.2
xfoot7   tail  ng     vss   vss  sky130_fd_pr__nfet_05v0_nvt w=100 l={lfoot} nf=10
+ ad=14.5 as=15.95 pd=202.9 ps=223.2
xfoot8   tail  ng     vss   vss  sky130_fd_pr__nfet_05v0_nvt w=100 l={lfoot} nf=10
+ ad=14.5 as=15.95 pd=202.9 ps=223.2
xfoot9   tail  ng     vss   vss  sky130_fd_pr__nfet_05v0_nvt w=100 l={lfoot} nf=10
+ ad=14.5 as=15.95 pd=202.9 ps=223.2
xfoot10  tail  ng     vss   vss  sky130_fd_pr__nfet_05v0_nvt w=100 l={lfoot} nf=10
+ ad=14.5 as=15.95 pd=202.9 ps=223.2
xfoot11  tail  ng     vss   vss  sky130_fd_pr__nfet_05v0_nvt w=100 l={lfoot} nf=10
+ ad=14.5 as=15.95 pd=202.9 ps=223.2
xfoot12  tail  ng     vss   vss  sky130_fd_pr__nfet_05v0_nvt w=100 l={lfoot} nf=10
+ ad=14.5 as=15.95 pd=202.9 ps=223.2
xfoot13  tail  ng     vss   vss  sky130_fd_pr__nfet_05v0_nvt w=100 l={lfoot} nf=10
+ ad=14.5 as=15.95 pd=202.9 ps=223.2
xfoot14  tail  ng     vss   vss  sky130_fd_pr__nfet_05v0_nvt w=100 l={lfoot} nf=10
+ ad=14.5 as=15.95 pd=202.9 ps=223.2
xfoot15  tail  ng     vss   vss  sky130_fd_pr__nfet_05v0_nvt w=100 l={lfoot} nf=10
+ ad=14.5 as=15.95 pd=202.9 ps=223.2
xfoot16  tail  ng     vss   vss  sky130_fd_pr__nfet_05v0_nvt w=100 l={lfoot} nf=10
+ ad=14.5 as=15.95 pd=202.9 ps=223.2

* ---------------------------------------------------------------------------
* Footer gate feed
* ---------------------------------------------------------------------------
* lift with the supply step
xlift    vin   ng     sky130_fd_pr__cap_mim_m3_1 w={wlift} l={wlift}

* Series switch gate. It is lifted with vin and held there by a native at
* vgs = 0, so no lvt or standard device from vin sits in the enable path.
* pg pulls it down from the vout domain, where a standard device at 1 V of
* gate is hard on and leaks nothing at 0 V.
xsglift  vin   sg     sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xsgup    vin   sg     sg    vss  sky130_fd_pr__nfet_05v0_nvt w=1 l=4 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xsgdown  sg    pg     vss   vss  sky130_fd_pr__nfet_01v8 w=1 l=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* Series switch, open while pg is high. There it sits at vgs = 0 and
* passes 9 nA (tt) to 65 nA (ff, 70 C) from en, under 10 mV of sag through
* the 150 kohm strap; W 20 passed five times more, and at 250 mV, 70 C en
* then fell far enough that the oscillator's footer driver let fg drop
* below vout. At vgs = 0.25 V it passes 1.4 uA (ss, 0 C), above the
* 1.25 uA that rng takes.
xpass    en    sg     ens   vss  sky130_fd_pr__nfet_05v0_nvt w=4 l=2 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* ens must stay at or above ground while pg is high, because the switch
* would take a negative ens as its source and conduct from en.
xensdown ens   pg     vss   vss  sky130_fd_pr__nfet_01v8 w=1 l=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

xrng     ens   ng     vss  sky130_fd_pr__res_high_po_0p35 l={lrng}

* ---------------------------------------------------------------------------
* Ring oscillator, stopped while ens is high
* ---------------------------------------------------------------------------
xring1p1 ring1m ring5 vin   vin  sky130_fd_pr__pfet_01v8_lvt w=0.84 l={lring}
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
xring1p2 ring1  ens   ring1m vin sky130_fd_pr__pfet_01v8_lvt w=0.84 l={lring}
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
xring1n1 ring1  ring5 vss   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l={lring}
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xring1n2 ring1  ens   vss   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l={lring}
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xring2p  ring2  ring1 vin   vin  sky130_fd_pr__pfet_01v8_lvt w=0.84 l={lring}
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
xring2n  ring2  ring1 vss   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l={lring}
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xring3p  ring3  ring2 vin   vin  sky130_fd_pr__pfet_01v8_lvt w=0.84 l={lring}
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
xring3n  ring3  ring2 vss   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l={lring}
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xring4p  ring4  ring3 vin   vin  sky130_fd_pr__pfet_01v8_lvt w=0.84 l={lring}
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
xring4n  ring4  ring3 vss   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l={lring}
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xring5p  ring5  ring4 vin   vin  sky130_fd_pr__pfet_01v8_lvt w=0.84 l={lring}
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
xring5n  ring5  ring4 vss   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l={lring}
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* two-phase buffer
xphibp   phib  ring5  vin   vin  sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xphibn   phib  ring5  vss   vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xphip    phi   phib   vin   vin  sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xphin    phi   phib   vss   vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------------------
* Negative pump
* ---------------------------------------------------------------------------
xflya    flya  phi    sky130_fd_pr__cap_mim_m3_1 w={wfly} l={wfly}
xflyb    flyb  phib   sky130_fd_pr__cap_mim_m3_1 w={wfly} l={wfly}

* ground switches, n-well at vin
xgnda    flya  flyb   vss   vin  sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
xgndb    flyb  flya   vss   vin  sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35
+ ad=0.87 as=0.87 pd=6.58 ps=6.58

* Output switches sit in their own p-well at ng, in a deep n-well at vin,
* because an n+ source at ng in the substrate would forward-bias.
xouta    flya  flyb   ng    ng   sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
xoutb    flyb  flya   ng    ng   sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15
+ ad=0.87 as=0.87 pd=6.58 ps=6.58

* ---------------------------------------------------------------------------
* Wells and wiring
* ---------------------------------------------------------------------------
* 12 x 8 um p-well to deep n-well, by its zero-bias capacitance
cwell    ng    vin    40f
* drain wiring to the tank, each side
cclk     clk   vss    20f
cclkb    clkb  vss    20f

.ends
