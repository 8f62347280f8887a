# seskickstart

seskickstart is a cold-start macro on SKY130 for a thermoelectric sensor node. A bulk-switched inductive-load cross-coupled oscillator, its nfet_01v8_lvt pair in an isolated p-well tied to the enable pin, drives a six-stage cross-coupled charge pump on cap_mim_m3_1, so that the harvester's 250 to 600 mV becomes a supply of about 1.5 V for the node's main converter, with no battery and no off-chip part. A self-biased detector signals power-good near 1.0 V, a level shifter carries it into a 1.8 V tester domain, and a switched res_high_po divider shows a quarter of the output at a pad in test mode. The circuits are hand-written ngspice netlists sized from gm/ID tables that ngspice generates from the kit. A test controller, kick_test, counts tester clocks from enable to power-good in the 1.8 V domain, and a Python model gives output voltage, start-up time, ripple and threshold spread from block runs of the transistors. The datasheet is `doc/datasheet.rst`.

The oscillator and the pump are drawn by a gdstk script, clean in Magic and KLayout DRC and in netgen LVS, and every whole-circuit bench simulates their capacitance-only extraction. A native cold-start pair (schematic) starts the tank from noise at 250 mV. The macro runs from an output near its operating point, and since a chain of native diodes beside the pump carries vout from 0 V, it starts from 0 V at 300 mV at every corner, in 0.79 us at tt and 1.26 to 1.34 us at ss_cold and ff_hot against 1 us (section 3).

## 1. Block diagram

```
  vin --+---- L1 10 nH ---- clk ----+----------+
        +---- L2 10 nH ---- clkb ---|--+       |
        |                           |  |       |
  en ---|------------------+     +--+--+--+    |
        |                  |     |  pump  |    |
        |   +--------------+-+   | 6 stage|    |
        +---| osc  lvt pair  |   +---+----+    |
            |      footers   |       |         |
            |      p-well=en |<---- vout ---+--+---+-------+-----> node
            | coldstart nvt  |<-- pg |      |      |       |
            +----------------+       |      |      |       |
                                   clamp  pgood  testpath  lshift
                                            |      |       |
                                           pg ---> node    +--> pg_t
                                                   |
                                     test, vddio --+--> atest
```

The oscillator also takes vout. A driver supplied from vout gates the running footer and biases the pair's gates once vout is up (design notes, sections 4.2 and 4.3). The native cold-start pair shares the tank, and power-good cuts its footer (design notes, section 4.31).

## 2. Results

The table below gives each row of the specification with the figure that `signoff run signoff/seskickstart.toml` printed for it on a clean clone of this version. The oscillator and the pump are simulated from their extracted layout (capacitance only) in every whole-circuit bench; the detector, shifter, clamp and test path are schematic. Each figure is the worst of the corners tt (27 C), ss_cold (ss, 0 C, high res and cap) and ff_hot (ff, 70 C, low res and cap), with the output rows also at 0 and 70 C and the detector rows at 0, 27 and 70 C. The bench that made each figure is named in the second column. Open rows are listed in `signoff/pending` with their reasons.

| Row | Bench | Limit | Figure | Status |
|---|---|---|---|---|
| function_typical | startup, tt, 300 mV, 1 uA | at most 300 ns | 89.8 ns | met |
| function | startup, every corner, 300 mV, 1 uA | at most 300 ns | 110.8 ns (ss_cold) | met |
| pg_delay_250mV | startup, every corner, 250 mV, 1 uA | at most 300 ns | 152.1 ns (ss_cold) | met |
| vout_300mV_2uA | loaded, 0 and 70 C, 2 uA | at least 1.4 V | 1.419 V (ff_hot, 70 C) | met |
| vout_600mV_noload | noload, 0 and 70 C | at most 1.95 V | 1.838 V (ss_cold, 0 C) | met |
| iin_300mV_typical | loaded, tt, 2 uA | at most 1.5 mA | 2.537 mA | open |
| iin_disabled | disabled, ff_hot, 600 mV | at most 10 uA | 10.25 uA, from the operating point with the start chain holding vout at 0.50 V | open |
| footer_drop_300mV | loaded, every corner, 2 uA, gb and en started at their running levels | at most 20 mV | 14.9 mV (ff_hot) | met |
| pg_threshold | pgood, 0, 27, 70 C | 0.88 to 1.12 V | 0.956 to 1.029 V | met |
| pg_threshold_mismatch | pgood, 30 seeds | 0.88 to 1.12 V | 0.932 to 1.045 V | met |
| pg_hysteresis | pgood, 0, 27, 70 C | at least 50 mV | 97.7 to 127.9 mV | met |
| pg_hysteresis_mismatch | pgood, 30 seeds | at least 50 mV | 92.6 to 135.5 mV | met |
| osc_startup_250mV | oscstart from rest, every corner | at least 1 V/V | 0.415 V/V (ff_hot), from tank noise | open |
| pg_startup | pgstart, every corner | at least 0.9 A/A | 1.00 A/A | met |
| divider_current | testpath, every corner | at most 0.5 uA | 0.361 uA (ff_hot) | met |
| cold_start_model | model, every corner, 300 mV | at most 1 us | 948.9 ns (ff_hot) | met |
| start from 0 V (transistors) | cold, 300 mV, no load, every corner, outside CI | at most 1 us | 1333.1 ns (ff_hot); 802.6 ns (tt), 1263.1 ns (ss_cold) | open |
| model_agreement | model, every corner, 300 mV, 1.0 V | at most 15% | 3.91% (ss_cold) | met |
| ctrl_bench | ctrl_sim, Icarus | 0 failures | 0 in 646 checks | met |
| ctrl_reset | ctrl_sim, Icarus | 0 unknown outputs | 0 in 294 samples | met |
| ctrl_routed | ctrl_flow | 0 violations | 0 | met |
| ctrl_setup_slow | ctrl_flow, ss 100 C 1.60 V, 5% derate | at least 0 ns | 2.05 ns | met |
| ctrl_hold_slow | ctrl_flow, ss 100 C 1.60 V, 5% derate | at least 0 ns | 0.81 ns | met |
| ctrl_setup_fast | ctrl_flow, ff -40 C 1.95 V, 5% derate | at least 0 ns | 3.16 ns | met |
| ctrl_hold_fast | ctrl_flow, ff -40 C 1.95 V, 5% derate | at least 0 ns | 0.21 ns | met |
| divider_error (stretch) | testpath, every corner | at most 1% | 0.29% (ss_cold) | met |
| osc_start_200mV (stretch) | oscstart, tt, 200 mV | at least 1 V/V | 0.0007 V/V, the start chain loads the tank | missed |

The project adds rows of its own, listed below from the same run.

| Row | Bench | Limit | Figure | Status |
|---|---|---|---|---|
| testpath_ioff | testpath, vddio at 0 V or open | at most 10 nA | 5.2 nA (ff_hot) | met |
| pg_false_start | pgstart, ramp from 0 V | 0 V | 0 V | met |
| pgt_cold | modes, vout at 0 V, vddio on | at most 0.18 V | 8.1 mV (ss_cold) | met |
| fg_monotonic | fgsweep, 250 and 600 mV | at most 10 mV | 4.7e-7 mV (tt, 250 mV) | met |
| pump_forward_bias | pumpbias, 600 mV | at most 400 mV | 831 mV (ss_cold); 357 mV (tt), 370 mV (ff_hot) | open |
| pump_rest_start | pumpzero, 300 mV, 0.30 V clocks | at least 0.9 V | 0.806 V (ss_cold) | open |
| clamp_hot | clamp, 1.40 V, 70 C | at most 5 uA | 8.63 uA (ff_hot) | open |
| clamp_cold | clamp, 1.90 V, 0 C | at least 300 uA | 379 uA (ff_hot) | met |
| pump_hot | pumpchain, ss, 70 C, 300 mV, into 1.40 V | at least 25 uA | 17.6 uA | open |
| driver_stop | modes, en pulled low while running | at most 1 us | no stop within the 2 us run at tt and ss_cold (2.12 and 2.60 us in hand runs of the same deck to 6 us), 0.30 us (ff_hot) | open |
| ng_enable | oscstart from rest, 250 mV | at most 20 mV | 0 mV at every corner (ng above en) | met |
| iin_disabled_held | disabled, vout held at 1.5 V, ff_hot, 600 mV | at most 10 uA | 6.36 uA | met |
| gb_handover | gbramp, 300 mV | within 20 mV | -214.2 mV (ss_cold) | open |
| pg_ramp_delay | pgramp, detector alone, ramp from rest at 1.5 mV/ns | 0 to 100 ns | 83.6 ns (ss_cold) | met |
| vddio_cold_current | modes, vout at 0 V, test low | at most 10 nA | 1.28 nA (ff_hot) | met |
| pg_hold_250mV | running, 250 mV, 1 uA, 0 and 70 C, 6 us after the release | at least 0 mV above the rising threshold | 134.5 mV (ff_hot, 70 C) | met |
| pg_stays_250mV | running, 250 mV, 1 uA, 0 and 70 C, 6 us after the release | 0 ns of pg low | 0 ns | met |
| osc_swing (osc alone) | oscrun, 300 mV, vout held at 1.0 V | at least 1.6 V/V | 2.13 V/V (ss_cold) | met |
| pump_current_250mV (pump alone) | pumpload, 250 mV, 0.40 V clocks | at least 6 uA | 4.57 uA (ss_cold) | open |

The last two rows come from `signoff/osc.toml` and `signoff/pump.toml`, which also pass DRC (Magic and KLayout) and LVS on the drawn cells. Four planted faults are caught: a test-path switch gated from the unshifted test signal (row testpath_ioff), a detector ratio resistor one unit short, which also moves the model's threshold (row pg_threshold), a pump stage whose p-well tap is left unconnected (LVS), and a window bound of kick_test made exclusive (row ctrl_bench). The `modes` bench also prints pg_t while vddio comes up with vout at 0 V (under 19 mV at every corner).

The start-up at typical is plotted below (run `startup` of that signoff run, tt, 250 and 300 mV, oscillator and pump extracted).

![startup at tt](doc/startup_tt.png)

The drawn oscillator and pump are shown below (`layout/picture.py` on the GDS that `make layout` writes).

![oscillator layout](doc/osc_layout.png)
![pump layout](doc/pump_layout.png)

## 3. Limitations

The macro starts from every node at 0 V at 300 mV at every corner (``make cold``), in 803 ns at tt but in 1.26 to 1.33 us at ss_cold and ff_hot against the 1 us of the cold-start row, which the model meets, and at 250 mV it does not reach power-good within 1.5 us at any corner (design notes, sections 4.45, 4.48 and 8.3). With en held low from the supply step the macro still runs for microseconds and draws 1.37 mA (bench `tester`, tt, 300 mV), and the start chain holds a disabled output near the input's level, which costs the disabled current; the tester's discharge step, a wait for atest below 5 mV, does not work yet (datasheet, section 6.1; design review, section 7). The lvt pair can't start from noise at its own input: a cross-coupled pair on this tank starts only when its fT exceeds about 200 MHz x C/Cgg, and nfet_01v8_lvt reaches 9 to 60 MHz with gate and body at 300 mV. A native nfet_05v0_nvt pair (cell coldstart) shares the tank and starts it from noise. Its footer gate ng is lifted with the supply step through a 20 pF MIM from vin, and is pumped about 0.27 V below ground from vin while en is low at 600 mV (design notes, sections 4.31 and 4.36). While pg is high at 250 and 300 mV nothing takes ng below ground yet, so it sits near 0 V. The boosted pump does not pump from rest with the small clocks of a starting tank (design notes, section 4.18), so a chain of ten native diodes (cell pumpstart) beside it carries vout from 0 V. That chain loads the tank while it conducts from rest, so the oscillator's start from rest at 250 mV now falls below 1 V/V, and at 600 mV, disabled, it still charges vout 300 ns after the step (section 4.37). A fast feed from vout (cell gbfast) charges the lvt pair's gate bias while pg is low, to within 39 to 74 mV of its running value at power-good (section 4.38).

Once vout is up, a driver supplied from vout biases the pair's gates near 0.52 V and drives a second footer, and the oscillator runs from 250 mV upwards: at 250 mV and 1 uA, from 0 to 70 C, pg stays high and vout at least 134 mV above the rising threshold to 6 us after the start (bench `running`), and hand runs at 70 C with the native footer gate forced to 0 V, so that only the lvt pair runs, keep vout rising (design notes, section 4.47). The whole-circuit benches therefore start near the operating point, as the specification allows, with the tank 10 mV off balance. The node's strap from vin to en is 150 kohm. It carries 4 uA of the disabled current at 600 mV.

The drawn pump loses about 40% of its schematic current to wiring, but with the pair's gate bias fed from fg alone power-good still asserts within 300 ns at 250 mV at every corner (design notes, section 4.32). The pump lifts vout to about 1.6 V at 300 mV, tt, where the clamp takes the surplus, and the input current there exceeds 1.5 mA. The clamp draws more than its 5 uA budget at 1.40 V and 70 C, the pump gives less than its 25 uA into 1.40 V at ss, 70 C, and after en falls the oscillator takes 2.1 us to stop at tt and 2.6 us at ss_cold (design notes, sections 4.47 and 4.49). `signoff/pending` lists every open item with its figure.

## 4. Pins

The pins of the analog top level (`spice/seskickstart.spice`) are listed below. The test controller's pins are in the datasheet, section 3.

| Pin | Dir | Level | Function |
|---|---|---|---|
| vin | in | 0.25 to 0.6 V | Harvester input, source of 10 ohm |
| en | in | vin | Enable, high to run. The node ties it to vin through 150 kohm and pulls it low at hand-over. Held low from the supply step it does not hold the macro off |
| vout | out | up to 1.95 V | Pump output, 5 pF load |
| pg | out | vout | Power-good |
| vddio | in | 1.8 V | Tester supply, 0 V or open in the field |
| test | in | vddio | Test mode, weak pull-down inside |
| atest | out | analog | vout/4 in test mode, isolated otherwise; source resistance 1.0 to 1.2 Mohm |
| pg_t | out | vddio | Power-good in the tester domain |
| vss | | 0 V | Ground and substrate |

## 5. Use

Two commands do all the set-up on a fresh machine of this kind (ngspice, the SKY130 kit under `$PDK_ROOT` and `signoff` present):

```
make startup    # start-up bench at typical, plot in build/startup.png
make test       # tests of the measurement code, then signoff run on every configuration
```

`make startup` prints the rows of the bench at typical and names those printed as missed, then draws the plot. `make layout` draws the core into `build/gds`. `make ctrl` runs the test controller's Icarus benches and `make flow` its OpenROAD flow. Four targets run outside CI: `make cold` runs the whole circuit from 0 V at every corner and at 250, 300 and 600 mV, `make crossings` runs the shortest bench of each block at four crossed corners (`benches/crossings.toml`), `make model` writes the model's table to `build/model` and draws `doc/model_load.png`, and `make gmid` regenerates the gm/ID tables.

## 6. Sign-off

The project needs `signoff`, the sign-off command installed on this machine, which judges every row of the specification on the benches in `signoff/seskickstart.toml`, and the drawn oscillator and pump in `signoff/osc.toml` and `signoff/pump.toml` (DRC, LVS and one row each on the block alone). Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`, which `make test` prints first. That list also names every part of the specification not built yet.

## 7. Files

The folders of the project hold the following.

| Folder | Content |
|---|---|
| spice/ | One subcircuit a file, and the top level |
| layout/ | core.py, the gdstk layout of the oscillator and pump, and picture.py for its plots |
| benches/ | ngspice decks, the bench fixture, the measurement and plot scripts, and the model's command bench |
| model/ | The Python model and its table and plot |
| rtl/, tb/, flow/ | kick_test, its Icarus testbench and reset test, and its OpenROAD flow script |
| gmid/ | gm/ID generator and its generated tables |
| signoff/ | Configuration, copy of the locked limits, open items |
| doc/ | Datasheet, design review and design notes, plots |
| tests/ | Tests of the measurement code and the model, their cases, and the planted faults (faults/) |

Every package that the specification names is served here. The layout is drawn with gdstk from PyPI. The flow uses the OpenROAD flow scripts that the machine holds under `$FLOW_HOME`.
