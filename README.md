# seskickstart

seskickstart is a cold-start macro on SKY130 for a thermoelectric sensor node. A bulk-switched inductive-load cross-coupled oscillator, its nfet_01v8_lvt pair in an isolated p-well tied to the enable pin, drives a six-stage cross-coupled charge pump on cap_mim_m3_1, so that the harvester's 250 to 600 mV becomes a supply of about 1.5 V for the node's main converter, with no battery and no off-chip part. A self-biased detector signals power-good near 1.0 V, a level shifter carries it into a 1.8 V tester domain, and a switched res_high_po divider shows a quarter of the output at a pad in test mode. The circuits are hand-written ngspice netlists sized from gm/ID tables that ngspice generates from the kit.

The macro is a first cut on transistors. It runs at the typical corner from an output near its operating point, but it does not start from 0 V within the specified input range (section 3).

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

## 2. Results

The table below gives each row of the specification with the figure that `signoff run signoff/seskickstart.toml` printed for it, or for the rows of the detector and the whole circuit, the figure that `signoff sim` printed for the same benches after the detector was redesigned (design notes, section 4.14). Every figure is from the schematic netlists (no layout is drawn yet), at the worst of the corners tt (27 C), ss_cold (ss, 0 C, high res and cap) and ff_hot (ff, 70 C, low res and cap), with the output rows also at 0 and 70 C. The bench that made each figure is named in the second column. Open rows are listed in `signoff/pending` with their reasons.

| Row | Bench | Limit | Figure | Status |
|---|---|---|---|---|
| function_typical | startup, tt, 300 mV | at most 300 ns | 103 ns | met |
| function | startup, every corner, 300 mV | at most 300 ns | 248 ns (ss_cold) | met |
| pg_delay_250mV | startup, every corner, 250 mV | at most 300 ns | 176 ns (ff_hot); pg not asserted in 300 ns (tt, ss_cold) | open |
| vout_300mV_2uA | loaded, 0 and 70 C | at least 1.4 V | 1.483 V (ss_cold, 70 C) | met |
| vout_600mV_noload | noload, 0 and 70 C | at most 1.95 V | 1.840 V (ff_hot, 0 C) | met |
| iin_300mV_typical | loaded, tt | at most 1.5 mA | 1.454 mA | met |
| iin_disabled | disabled, ff_hot, 600 mV | at most 10 uA | 6.01 uA, of which 6 uA in the 100 kohm strap | met |
| footer_drop_300mV | loaded, every corner | at most 20 mV | 15.7 mV (ff_hot) | met |
| pg_threshold | pgood, 0, 27, 70 C | 0.88 to 1.12 V | 0.956 to 1.029 V | met |
| pg_threshold_mismatch | pgood, 30 seeds | 0.88 to 1.12 V | 0.936 to 1.051 V | met |
| pg_hysteresis | pgood, 0, 27, 70 C | at least 50 mV | 100.6 mV (tt, 0 C) | met |
| pg_hysteresis_mismatch | pgood, 30 seeds | at least 50 mV | 93.9 mV (ff_hot, 0 C) | met |
| osc_startup_250mV | oscstart, every corner | at least 1 V/V | 1.1e-3 V/V (no start from rest) | open |
| pg_startup | pgstart, every corner | at least 0.9 A/A | 1.00 A/A | met |
| divider_current | testpath, every corner | at most 0.5 uA | 0.361 uA (ff_hot) | met |
| cold_start_model | model | at most 1 us | model not built | open |
| model_agreement | model | at most 15% | model not built | open |
| ctrl_* (six rows) | ctrl_sim, ctrl_flow | | kick_test not built | open |
| divider_error (stretch) | testpath, every corner | at most 1% | 0.29% (ss_cold) | met |
| osc_start_200mV (stretch) | oscstart, tt, 200 mV | at least 1 V/V | 1.4e-3 V/V | missed |

The project adds three rows of its own, all met: the test divider's current outside test mode with vddio at 0 V or open (testpath_ioff, at most 10 nA, 5.2 nA at ff_hot), no power-good below 0.88 V on a ramp from 0 V (pg_false_start, 0 V at every corner), and pg_t low while vout is 0 V and vddio is on (pgt_cold, measured once vddio is at 90%, at most 0.18 V, 8.1 mV at ss_cold). The `modes` bench also prints the currents between the domains, pg_t while vddio comes up (at most 18.8 mV, at ff_hot), and the time the oscillator takes to stop after en falls (0.25 us at tt).

The start-up at typical and 300 mV is plotted below (run `startup`, tt, schematic; the upper trace is the 250 mV point, where pg does not assert).

![startup at tt](doc/startup_tt.png)


## 3. Limitations

The macro does not start from an output of 0 V anywhere in the input range. A cross-coupled pair starts from noise only when its fT exceeds R_s/(2 pi L) x C/Cgg, about 200 MHz x C/Cgg with the specified 10 nH spiral of Q 5, and nfet_01v8_lvt reaches only 9 to 60 MHz with its gate and body at 300 mV. Once vout is up, a driver supplied from vout biases the pair's gates near 0.52 V and drives a second footer, and the oscillator runs from 250 mV upwards, although at 250 mV the pump does not yet keep up with the loads. The whole-circuit benches therefore start near the operating point, as the specification allows, with the tank 10 mV off balance. `make cold` records the cold start as failing at 300 and 600 mV (design notes, section 4.8).

The node's strap from vin to en must be 100 kohm. It carries 6 uA of the disabled current at 600 mV, and with it en rises in about 150 ns.

The corners are not closed. At 250 mV the pump does not lift vout to the detector threshold within 300 ns at tt and ss_cold, and the footer driver can rest in its off state at ss. The model, the test controller, the layout of the core and the datasheet are not built yet. `signoff/pending` lists every such item.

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

`make startup` prints the rows of the bench at typical. Row pg_delay_250mV is still open there, so signoff exits 1, which make reports as an ignored error before it draws the plot. `make cold` runs the whole circuit from 0 V (too long for CI; its result is recorded in the design notes), and `make gmid` regenerates the gm/ID tables.

## 6. Sign-off

The project needs `signoff`, the sign-off command installed on this machine, which judges every row of the specification on the benches in `signoff/seskickstart.toml`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`, which `make test` prints first. That list also names every part of the specification not built yet.

## 7. Files

The folders of the project hold the following.

| Folder | Content |
|---|---|
| spice/ | One subcircuit a file, and the top level |
| benches/ | ngspice decks, the bench fixture, the measurement and plot scripts |
| gmid/ | gm/ID generator and its generated tables |
| signoff/ | Configuration, copy of the locked limits, open items |
| doc/ | Design review and design notes, plots |
| tests/ | Tests of the measurement code and their cases |

Every package that the specification names is served here. The layout will be drawn with gdstk from PyPI.
