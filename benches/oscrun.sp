oscrun: oscillator alone on its tank, output held
* ---------------------------------------------------------------------------
* oscrun.sp: running swing of the oscillator alone
* ---------------------------------------------------------------------------
.include ../spice/spiral10n.spice
.include ../spice/osc.spice

.param vdd=0.3

* ---------------------------------------------------------------------------
* Harvester, node and held output
* ---------------------------------------------------------------------------
vgen     gen    0      {vdd}
rgen     gen    vin    10
rstrap   vin    en     150k
vhold    hold   0      1.0
rhold    hold   vout   1k

* ---------------------------------------------------------------------------
* Tank, with the pump's clock load
* ---------------------------------------------------------------------------
xl1      vin    clk    spiral10n
xl2      vin    clkb   spiral10n
xosc     vin    en     vout gb   clk  clkb 0   osc
cpump1   clk    0      0.36p
cpump2   clkb   0      0.36p

* Start the tank off balance, as the whole-circuit benches do.
.ic v(clk)={0.97*vdd+0.01} v(clkb)={0.97*vdd-0.01}

.control
save v(clk) v(clkb) v(gen)
tran 10p 150n
meas tran clk_pp pp v(clk) from=130n to=150n
meas tran clkb_pp pp v(clkb) from=130n to=150n
let swing = clk_pp
if clkb_pp < swing
  let swing = clkb_pp
end
meas tran vsupply avg v(gen) from=130n to=150n
let swing_ratio = swing / vsupply
print swing_ratio
.endc
.end
