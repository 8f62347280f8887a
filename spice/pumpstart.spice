* ---------------------------------------------------------------------------
* pumpstart.spice: native diode chain that pumps from rest
* ---------------------------------------------------------------------------
* The boosted pump needs 0.56 to 0.72 V of clock swing before its boost
* nodes find their levels, and a starting tank gives 0.3 to 0.46 V. This
* chain of native diodes has no boost node and no threshold to speak of, so
* it pumps from the first cycles and carries vout to where the boosted pump
* runs. It sits beside that pump on the same clocks and output, and it is
* never switched out: above its open-circuit level it only adds current,
* and its reverse leakage at vgs = 0 is that of a series chain.

.subckt pumpstart vin clk clkb vout vss

* 10 um MIMs, 200 fF
.param wcap   = 10
* L 0.6: L 0.5 leaked back at ff, 70 C (0.69 V after 1 us at 0.30 V clocks)
* and L 0.9 gave too little current (0.63 V at tt)
.param ldiode = 0.6

* ---------------------------------------------------------------------------
* Flying capacitors
* ---------------------------------------------------------------------------
xcap1    stage1   clk      sky130_fd_pr__cap_mim_m3_1  w={wcap}  l={wcap}
xcap2    stage2   clkb     sky130_fd_pr__cap_mim_m3_1  w={wcap}  l={wcap}
xcap3    stage3   clk      sky130_fd_pr__cap_mim_m3_1  w={wcap}  l={wcap}
xcap4    stage4   clkb     sky130_fd_pr__cap_mim_m3_1  w={wcap}  l={wcap}
xcap5    stage5   clk      sky130_fd_pr__cap_mim_m3_1  w={wcap}  l={wcap}
xcap6    stage6   clkb     sky130_fd_pr__cap_mim_m3_1  w={wcap}  l={wcap}
xcap7    stage7   clk      sky130_fd_pr__cap_mim_m3_1  w={wcap}  l={wcap}
xcap8    stage8   clkb     sky130_fd_pr__cap_mim_m3_1  w={wcap}  l={wcap}
xcap9    stage9   clk      sky130_fd_pr__cap_mim_m3_1  w={wcap}  l={wcap}
xcap10   stage10  clkb     sky130_fd_pr__cap_mim_m3_1  w={wcap}  l={wcap}

* ---------------------------------------------------------------------------
* Diodes
* ---------------------------------------------------------------------------
* W 4: W 8 leaked back at ff, 70 C and stalled near 0.54 V
xdiode0   vin      vin      stage1   vss  sky130_fd_pr__nfet_03v3_nvt
+ w=4  l={ldiode}  nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58
xdiode1   stage1   stage1   stage2   vss  sky130_fd_pr__nfet_03v3_nvt
+ w=4  l={ldiode}  nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58
xdiode2   stage2   stage2   stage3   vss  sky130_fd_pr__nfet_03v3_nvt
+ w=4  l={ldiode}  nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58
xdiode3   stage3   stage3   stage4   vss  sky130_fd_pr__nfet_03v3_nvt
+ w=4  l={ldiode}  nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58
xdiode4   stage4   stage4   stage5   vss  sky130_fd_pr__nfet_03v3_nvt
+ w=4  l={ldiode}  nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58
xdiode5   stage5   stage5   stage6   vss  sky130_fd_pr__nfet_03v3_nvt
+ w=4  l={ldiode}  nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58
xdiode6   stage6   stage6   stage7   vss  sky130_fd_pr__nfet_03v3_nvt
+ w=4  l={ldiode}  nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58
xdiode7   stage7   stage7   stage8   vss  sky130_fd_pr__nfet_03v3_nvt
+ w=4  l={ldiode}  nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58
xdiode8   stage8   stage8   stage9   vss  sky130_fd_pr__nfet_03v3_nvt
+ w=4  l={ldiode}  nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58
xdiode9   stage9   stage9   stage10  vss  sky130_fd_pr__nfet_03v3_nvt
+ w=4  l={ldiode}  nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58
xdiode10  stage10  stage10  vout     vss  sky130_fd_pr__nfet_03v3_nvt
+ w=4  l={ldiode}  nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58

* ---------------------------------------------------------------------------
* Wiring
* ---------------------------------------------------------------------------
cwire1   stage1   vss   2f
cwire2   stage2   vss   2f
cwire3   stage3   vss   2f
cwire4   stage4   vss   2f
cwire5   stage5   vss   2f
cwire6   stage6   vss   2f
cwire7   stage7   vss   2f
cwire8   stage8   vss   2f
cwire9   stage9   vss   2f
cwire10  stage10  vss   2f
* bottom plates and clock routing, each side
cclk       clk      vss   60f
cclkb      clkb     vss   60f

.ends pumpstart
