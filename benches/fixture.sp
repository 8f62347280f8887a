* ---------------------------------------------------------------------------
* fixture.sp: harvester, node and tester around the macro
* ---------------------------------------------------------------------------
.include ../spice/seskickstart.spice

* defaults, set again by each deck below its include
.param vio=1.8 iload=1u renable=1e12 kick=0.01 vstart=0.95
* common level of the tank's kick
.param vtank={0.97*vdd}
.param rio=50 rtst=50

* harvester behind 10 ohm
vgen     gen    0      {vdd}
rgen     gen    vin    10

* node: en strapped to vin, pulled low at hand-over
rstrap   vin    en     150k
ven      enlow  0      0
renable  enlow  en     {renable}

* tester
vio      io     0      {vio}
rio      io     vddio  {rio}
vtst     tst    0      0
rtst     tst    test   {rtst}

* pad loads
cload    vout   0      5p
iload    vout   0      {iload}
ratest   atest  0      1g
catest   atest  0      10p

xdut vin en vout pg vddio test atest pg_t 0 seskickstart

* Start the tank off balance by kick each side, as noise would, because the
* symmetric netlist can't leave its balanced point in ngspice. The spirals are
* shorts at DC, so the op carries kick/12.6 ohm in each of them. A deck that
* needs the start to leave gb and en undisturbed sets vtank to the tank's
* running common level.
.ic v(xdut.clk)={vtank+kick} v(xdut.clkb)={vtank-kick}
.ic v(vout)={vstart}
