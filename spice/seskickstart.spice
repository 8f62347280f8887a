* ---------------------------------------------------------------------------
* seskickstart.spice: cold-start macro, analog top level
* ---------------------------------------------------------------------------
.include spiral10n.spice
.include osc.spice
.include gbfast.spice
.include coldstart.spice
.include pump.spice
.include pumpstart.spice
.include clamp.spice
.include pgood.spice
.include lshift.spice
.include testpath.spice

.subckt seskickstart vin en vout pg vddio test atest pg_t vss

* spirals, outside the drawn core
xl1      vin   clk             spiral10n
xl2      vin   clkb            spiral10n

* core
xosc     vin   en    vout gb   clk clkb vss   osc
xgbfast  vout  en    pg   gb   vss             gbfast
xcold    vin   en    vout pg   clk clkb vss   coldstart
xpump    vin   clk   clkb vout vss            pump
xstart   vin   clk   clkb vout vss            pumpstart

* output
xclamp   vout  vss                            clamp
xpgood   vout  pg    vss                      pgood
xlshift  vout  pg    vddio pg_t vss           lshift
xtest    vout  vddio test  atest vss          testpath

* vout route to the pad and the four loads
cwire    vout  vss   30f

.ends
