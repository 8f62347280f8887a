* ---------------------------------------------------------------------------
* gbfast.spice: fast charge of the oscillator's gate bias
* ---------------------------------------------------------------------------
* While pg is low, a feed from vout charges gb into diodes at the running
* current density of the oscillator's bias diode, so gb nears its running
* level before the hand-over. pg high opens the feed and the diodes' common
* source, and the 6 Mohm feed in osc then holds the same level. The diodes
* and their switch sit in a p-well at en, as the bias diode does.

.subckt gbfast vout en pg gb vss

* ---------------------------------------------------------------------------
* Sizes
* ---------------------------------------------------------------------------
* pfet feed switch, L 1 for 2 nA/um off at ff, 70 C
.param wfeed  = 8
* 352 kohm feed, 1.0 to 1.4 uA from vout near the threshold at 250 mV.
* 88 kohm took 3.9 to 5.6 uA there, most of what the macro gives at that
* output, and power-good then came late (design notes, section 4.46).
.param lfeed  = 316
* 5 fingers of W 0.42 L 4, 19 times the bias diode (W 0.42 L 20), whose
* ratio of 3.6 to 3.95 per finger holds over the corners
.param lratio = 4

* ---------------------------------------------------------------------------
* Feed
* ---------------------------------------------------------------------------
xfeed    feed   pg     vout  vout sky130_fd_pr__pfet_01v8_lvt w={wfeed} l=1 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
xrfeed   feed   gb     vss  sky130_fd_pr__res_high_po_0p35 l={lfeed}

* ---------------------------------------------------------------------------
* Ratio diodes
* ---------------------------------------------------------------------------
* five fingers, because more than six of W 0.42 at L 4 leave the model
xratio1  gb     gb     common en  sky130_fd_pr__nfet_01v8_lvt w=2.1 l={lratio} nf=5
+ ad=0.37 as=0.37 pd=4.26 ps=4.26
xopen    common pgb    vss   en   sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---------------------------------------------------------------------------
* pg inverted at vout
* ---------------------------------------------------------------------------
xpgbp    pgb    pg     vout  vout sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xpgbn    pgb    pg     vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---------------------------------------------------------------------------
* Wiring
* ---------------------------------------------------------------------------
cgb      gb     vss    5f
cfeed    feed   vss    3f

.ends gbfast
