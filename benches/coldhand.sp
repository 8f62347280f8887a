coldhand: hand-over from the native pair when pg rises
* ---------------------------------------------------------------------------
* coldhand.sp: native path cut at power-good
* ---------------------------------------------------------------------------
.include ../spice/spiral10n.spice
.include ../spice/osc.spice
.include ../spice/coldstart.spice
.include ../spice/pump.spice
.include ../spice/pumpstart.spice
.include ../spice/gbfast.spice

.param vdd=0.3

* ---------------------------------------------------------------------------
* Harvester and node
* ---------------------------------------------------------------------------
vgen     gen    0      {vdd}
rgen     gen    vin    10
rstrap   vin    en     150k

* ---------------------------------------------------------------------------
* Oscillator, spirals and pump
* ---------------------------------------------------------------------------
xl1      vin    clk    spiral10n
xl2      vin    clkb   spiral10n
xosc     vin    en     vout gb   clk  clkb 0   osc
xgbfast  vout   en     pg   gb   0             gbfast
vencold  en     encold 0
xcold    vin    encold vout pg   clk  clkb 0   coldstart
xpump    vin    clk    clkb vout 0       pump
xstart   vin    clk    clkb vout 0       pumpstart
cload    vout   0      5p

* vout held near 1.1 V, pg raised at 200 ns
vhold    hold   0      1.1
rhold    hold   vout   1k
vpgs     pgs    0      pwl(0 0 200n 0 201n 1.1)
rpg      pgs    pg     50

* tank noise of bench oscstart
inoise   clk    clkb   dc 0 trrandom(2 10p 0 0.67u 0)

.control
save v(en) v(xcold.ng) v(clk) v(clkb) i(vencold)
tran 10p 500n 0 10p uic
meas tran swing_before_v pp v(clk) from=180n to=200n
meas tran swing_after_v pp v(clk) from=479n to=499n
meas tran ng_500_v find v(xcold.ng) at=499n
meas tran ien_a avg i(vencold) from=449n to=499n
let ien_na = ien_a * 1e9
print ien_na
.endc
.end
