oscstart: oscillator and pump from rest, started by seeded tank noise
* ---------------------------------------------------------------------------
* oscstart.sp: oscillator and pump started by tank noise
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
xgbfast  vout   en     0    gb   0             gbfast
xcold    vin    en     vout 0    clk  clkb 0   coldstart
xpump    vin    clk    clkb vout 0       pump
xstart   vin    clk    clkb vout 0       pumpstart
cload    vout   0      5p

* ---------------------------------------------------------------------------
* Tank noise
* ---------------------------------------------------------------------------
* .noise of this circuit at 300 mV, tt, vout at 0 V, from v(clk,clkb) to a
* current source across the tank gives 5.6 nV/rtHz over a 1.88 kohm peak at
* 1.76 GHz, so 3.0 pA/rtHz, the thermal noise of the tank. A gaussian step
* every 10 ps holds that density with sigma = 3.0 pA x sqrt(1 / 20 ps).
.param sigmanoise = 0.67u
inoise   clk    clkb   dc 0 trrandom(2 10p 0 {sigmanoise} 0)

.control
save v(gen) v(clk) v(clkb) v(en) v(xcold.ng)

* Every node starts at 0 V (uic), so the supply steps at t = 0 and the
* enable path is part of the run.
tran 10p 300n 0 10p uic

meas tran en_100 find v(en) at=100n
meas tran ng_100 find v(xcold.ng) at=100n
* ng above en counts as no lag, because the footer is then further on
let ng_lag_mv = (en_100 - ng_100) * 1e3
if ng_lag_mv < 0
  let ng_lag_mv = 0
end
print ng_lag_mv
wrdata waves.txt v(gen) v(clk) v(clkb)
.endc
.end
