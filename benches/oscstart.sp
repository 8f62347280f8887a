* oscstart: oscillator and pump from rest, started by seeded tank noise
.include ../spice/spiral10n.spice
.include ../spice/osc.spice
.include ../spice/pump.spice

.param vdd=0.3

* ---------------------------------------------------------------------------
* Harvester and node
* ---------------------------------------------------------------------------
vgen     gen    0      {vdd}
rgen     gen    vin    10
rstrap   vin    en     100k

* ---------------------------------------------------------------------------
* Oscillator, spirals and pump
* ---------------------------------------------------------------------------
xl1      vin    clk    spiral10n
xl2      vin    clkb   spiral10n
xosc     vin    en     vout clk clkb 0   osc
xpump    vin    clk    clkb vout 0       pump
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

* cold start
.ic v(vout)=0

.control
save v(gen) v(clk) v(clkb) v(vout) v(en) v(xosc.tail)
tran 10p 300n 0 10p
linearize v(gen) v(clk) v(clkb)
let supply = v(gen)[0]

* last 20 ns on the 10 ps grid
let first = 28000
let last  = 30000
let clkwindow  = v(clk)[first,last]
let clkbwindow = v(clkb)[first,last]
let swingclk   = vecmax(clkwindow) - vecmin(clkwindow)
let swingclkb  = vecmax(clkbwindow) - vecmin(clkbwindow)
let swing      = swingclk
if swingclkb < swingclk
  let swing = swingclkb
end
let swing_ratio = swing / supply

* Zero crossings of the difference count only above a quarter of the supply,
* so tank noise alone reads as no oscillation.
let difference = clkwindow - clkbwindow
let signs      = difference gt 0
let steps      = abs(signs[1,2000] - signs[0,1999])
let crossings  = mean(steps) * length(steps)
let freq_ghz   = 0
if swing_ratio > 0.25
  let freq_ghz = crossings / 2 / 20e-9 / 1e9
end
print swing_ratio freq_ghz
.endc
.end
