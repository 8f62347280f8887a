# seskickstart

seskickstart is a cold-start macro on SKY130 for a thermoelectric sensor node. A bulk-switched inductive-load cross-coupled oscillator, its nfet_01v8_lvt pair in an isolated p-well tied to the enable pin, drives a six-stage cross-coupled charge pump on cap_mim_m3_1, so that the harvester's 250 to 600 mV becomes a supply of about 1.5 V for the node's main converter, with no battery and no off-chip part. A self-biased detector signals power-good near 1.0 V, a level shifter carries it into a 1.8 V tester domain, and a switched res_high_po divider shows a quarter of the output at a pad in test mode. The circuits are hand-written ngspice netlists sized from gm/ID tables that ngspice generates from the kit.

The oscillator and the pump are drawn by a gdstk script, clean in Magic and KLayout DRC and in netgen LVS, and every whole-circuit bench simulates their capacitance-only extraction. The macro runs from an output near its operating point. It does not start from 0 V within the specified input range (section 3).

## 1. Block diagram

```
  vin --+---- L1 10 nH ---- clk ----+----------+
        +---- L2 10 nH ---- clkb ---|--+       |
        |                           |  |       |
  en ---|------------------+     +--+--+--+    |
        |                  |     |  pump  |    |
        |   +--------------+-+   | 6 stage|    |
        +---| osc  pair      |   +---+----+    |
            |      footers   |       |         |
            |      p-well=en |<---- vout ---+--+---+-------+-----> node
            +----------------+       |      |      |       |
                                   clamp  pgood  testpath  lshift
                                            |      |       |
                                           pg ---> node    +--> pg_t
                                                   |
                                     test, vddio --+--> atest
```

The oscillator also takes vout. A driver supplied from vout gates the running footer and biases the pair's gates once vout is up (design notes, sections 4.2 and 4.3).

@@RESULTS@@

## 4. Pins

The pins of the analog top level (`spice/seskickstart.spice`) are listed below. The test controller's pins come with the controller.

| Pin | Dir | Level | Function |
|---|---|---|---|
| vin | in | 0.25 to 0.6 V | Harvester input, source of 10 ohm |
| en | in | vin | Enable, high to run. The node ties it to vin through 100 kohm and pulls it low at hand-over |
| vout | out | up to 1.95 V | Pump output, 5 pF load |
| pg | out | vout | Power-good |
| vddio | in | 1.8 V | Tester supply, 0 V or open in the field |
| test | in | vddio | Test mode, weak pull-down inside |
| atest | out | analog | vout/4 in test mode, isolated otherwise |
| pg_t | out | vddio | Power-good in the tester domain |
| vss | | 0 V | Ground and substrate |

## 5. Use

Two commands do all the set-up on a fresh machine of this kind (ngspice, the SKY130 kit under `$PDK_ROOT` and `signoff` present):

```
make startup    # start-up bench at typical, plot in build/startup.png
make test       # tests of the measurement code, then signoff run on every configuration
```

`make startup` prints the rows of the bench at typical and names those printed as missed, then draws the plot. `make layout` draws the core into `build/gds`. Three targets run outside CI: `make cold` runs the whole circuit from 0 V at every corner and at 250, 300 and 600 mV, `make crossings` runs the shortest bench of each block at four crossed corners (`benches/crossings.toml`), and `make gmid` regenerates the gm/ID tables.

## 6. Sign-off

The project needs `signoff`, the sign-off command installed on this machine, which judges every row of the specification on the benches in `signoff/seskickstart.toml`, and the drawn oscillator and pump in `signoff/osc.toml` and `signoff/pump.toml` (DRC, LVS and one row each on the block alone). Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`, which `make test` prints first. That list also names every part of the specification not built yet.

## 7. Files

The folders of the project hold the following.

| Folder | Content |
|---|---|
| spice/ | One subcircuit a file, and the top level |
| layout/ | core.py, the gdstk layout of the oscillator and pump, and picture.py for its plots |
| benches/ | ngspice decks, the bench fixture, the measurement and plot scripts |
| gmid/ | gm/ID generator and its generated tables |
| signoff/ | Configuration, copy of the locked limits, open items |
| doc/ | Design review and design notes, plots |
| tests/ | Tests of the measurement code, their cases, and the planted faults (faults/) |

Every package that the specification names is served here. The layout is drawn with gdstk from PyPI.
