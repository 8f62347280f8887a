* ---------------------------------------------------------------------------
* testpath.spice: switched quarter-output divider for the test pad
* ---------------------------------------------------------------------------

.subckt testpath vout vddio test atest vss

* ---------------------------------------------------------------------------
* Test input at vddio
* ---------------------------------------------------------------------------
* pull-down, 1 Mohm, so an open pin reads low
xrpd   test  vss  vss  sky130_fd_pr__res_high_po_0p35  l=1000

xmi1   testn  test  vddio  vddio  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmi2   testn  test  vss    vss    sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---------------------------------------------------------------------------
* Shift into the vout domain
* ---------------------------------------------------------------------------
* swg is the top switch's gate, low in test mode
xm1    swg   test   vss   vss   sky130_fd_pr__nfet_01v8      w=1 l=0.15    ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2    pass  testn  vss   vss   sky130_fd_pr__nfet_01v8      w=1 l=0.15    ad=0.29 as=0.29 pd=2.58 ps=2.58
xm3    swg   pass   vout  vout  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42
xm4    pass  swg    vout  vout  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42

* With vddio at 0 V or open neither pull-down conducts. The keeper and the
* capacitor to vout then hold swg high, so the switch stays off.
xm5    pass  swg    vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42
xc1    vout  swg    vout  vout  sky130_fd_pr__pfet_01v8_lvt  w=2 l=2      ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------------------
* Divider
* ---------------------------------------------------------------------------
* top switch, long lvt for low drain leakage, 1.3 mV drop at 1.0 V
xmsw   top   swg    vout  vout  sky130_fd_pr__pfet_01v8_lvt  w=4 l=1      ad=1.16 as=1.16 pd=8.58 ps=8.58

* four units of 1.5 Mohm
xr1    top   tap3   vss  sky130_fd_pr__res_high_po_0p35  l=1507
xr2    tap3  tap2   vss  sky130_fd_pr__res_high_po_0p35  l=1507
xr3    tap2  tap1   vss  sky130_fd_pr__res_high_po_0p35  l=1507
xr4    tap1  vss    vss  sky130_fd_pr__res_high_po_0p35  l=1507

* pass gate to the pad, gate at vout in test mode
xmp    atest pass   tap1  vss   sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15   ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends testpath
