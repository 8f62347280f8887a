fgsweep: footer gate driver swept over the output range
* ---------------------------------------------------------------------------
* fgsweep.sp: footer gate against vout, swept up and down
* ---------------------------------------------------------------------------
.include ../spice/spiral10n.spice
.include ../spice/osc.spice

.param vdd=0.3

* ---------------------------------------------------------------------------
* Harvester, node and output
* ---------------------------------------------------------------------------
vgen     gen    0      {vdd}
rgen     gen    vin    10
rstrap   vin    en     150k
vsweep   force  0      0.5
rforce   force  vout   10

* ---------------------------------------------------------------------------
* Oscillator and spirals
* ---------------------------------------------------------------------------
xl1      vin    clk    spiral10n
xl2      vin    clkb   spiral10n
xosc     vin    en     vout gb   clk  clkb 0   osc

.control
save v(vout) v(xosc.fg)

* Each DC point starts from the one before, so a second state of the driver
* shows as a difference between the two directions.
dc vsweep 0.5 1.95 0.01
dc vsweep 1.95 0.5 -0.01
let fgup = dc1.v(xosc.fg)
let fgdown = dc2.v(xosc.fg)

let points = length(fgup)
let fall = 0
let spread = 0
let index = 1
while index < points
  let step = fgup[index - 1] - fgup[index]
  if step > fall
    let fall = step
  end
  let index = index + 1
end
let index = 0
while index < points
  let gap = abs(fgup[index] - fgdown[points - 1 - index])
  if gap > spread
    let spread = gap
  end
  let index = index + 1
end

let fault = fall
if spread > fault
  let fault = spread
end
let fg_fall_mv = fall * 1e3
let fg_spread_mv = spread * 1e3
let fg_fault_mv = fault * 1e3
let fg_low_v = vecmin(fgup)
print fg_fall_mv
print fg_spread_mv
print fg_fault_mv
print fg_low_v
.endc
.end
