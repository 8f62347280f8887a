gbramp: oscillator gate bias through a cold-start ramp of vout
* ---------------------------------------------------------------------------
* gbramp.sp: gate bias at power-good on a ramped output
* ---------------------------------------------------------------------------
.include ../spice/spiral10n.spice
.include ../spice/osc.spice
.include ../spice/gbfast.spice

.param vdd=0.3
.param tramp=550n vtop=1.05 vtrip=1.0

* ---------------------------------------------------------------------------
* Harvester and node, stepped at t = 0
* ---------------------------------------------------------------------------
* The step is a behavioural source so that the reference operating point
* can hold the input at vdd.
vsupply  supply 0      {vdd}
vgenforce genforce 0   0
bgen     gen    0      v = v(supply) * min(1, v(genforce) + min(time / 1n, 1))
rgen     gen    vin    10
rstrap   vin    en     150k

* ---------------------------------------------------------------------------
* Output ramp, with a hold for the running reference
* ---------------------------------------------------------------------------
* vhold is 0 V in the transient. The reference operating point sets it to
* 1.0 V and forces pg high, so that gb settles as it would while running.
vramp    ramp   0      pwl(0 0 {tramp} {vtop})
vhold    force  ramp   0
rramp    force  vout   1k
cload    vout   0      5p
vsense   vout   voutcell 0

* ---------------------------------------------------------------------------
* Power-good
* ---------------------------------------------------------------------------
* pg follows vout once vout crosses vtrip, with an edge of about 1 ns on
* this ramp. The ramp never falls back, so no latch is needed.
vpgforce pgforce 0     0
bpg      pgdrive 0     v = v(vout) * min(1, v(pgforce) + 0.5 * (1 + tanh((v(vout) - {vtrip}) / 0.5m)))
rpg      pgdrive pg    50

* ---------------------------------------------------------------------------
* Tank, with the pump's clock load
* ---------------------------------------------------------------------------
xl1      vin    clk    spiral10n
xl2      vin    clkb   spiral10n
xosc     vin    en     voutcell gb clk clkb 0   osc
xgbfast  voutcell en  pg     gb   0         gbfast
cpump1   clk    0      0.36p
cpump2   clkb   0      0.36p

.control
save v(vout) v(pg) v(gb) i(vsense)

* cold ramp from every node at 0 V
tran 10p 650n uic
meas tran tpg when v(pg) = 0.5 rise = 1
meas tran gb_pg find v(gb) at = tpg
meas tran ivout avg i(vsense) from = 0 to = tpg

* running reference
alter vhold dc = 1.0
alter vpgforce dc = 1
alter vgenforce dc = 1
op

let gb_run_v = v(gb)
let gb_pg_v = tran1.gb_pg
let gb_error_mv = (gb_pg_v - gb_run_v) * 1e3
let ivout_start_ua = tran1.ivout * 1e6
let tpg_ns = tran1.tpg * 1e9
print gb_run_v gb_pg_v tpg_ns
print gb_error_mv
print ivout_start_ua
.endc
.end
