.. ---------------------------------------------------------------------------
.. datasheet.rst: seskickstart cold-start macro datasheet
.. ---------------------------------------------------------------------------

==========================================
seskickstart: cold-start macro on SKY130
==========================================

1. Description
==============

seskickstart raises a thermoelectric generator's 250 to 600 mV to a supply
of about 1.5 V for the control logic of a sensor node's main boost
converter, and signals power-good near 1.0 V so that the converter can take
over. It needs no battery and no off-chip part.

A cross-coupled nfet_01v8_lvt pair with two 10 nH spiral inductors as loads
oscillates at 0.91 to 0.94 GHz at 300 mV and 2 uA (bench loaded). The pair
and its footers sit in an isolated p-well tied to the enable pin, so the
sources are forward-biased by about the input while enabled and the well is
grounded when disabled. The drains swing from near ground to about twice
the input and drive a six-stage cross-coupled charge pump on cap_mim_m3_1
directly. A two-junction clamp limits the output, a self-biased detector
asserts power-good, a level shifter carries power-good into a 1.8 V tester
domain, and a switched res_high_po divider shows a quarter of the output at
a pad in test mode. A native nfet_05v0_nvt pair shares the tank and starts
it from noise; at 250 mV its swing from rest reaches 0.41 to 0.84 of the
input against the 1 V/V of row osc_startup_250mV. Its footer gate is
pumped below ground from vin while the macro is disabled at 600 mV, because
a native device conducts at vgs = 0; at 250 and 300 mV the ring that pumps
it does not run (section 8). The test controller kick_test counts tester
clocks from the start of a measurement to power-good and checks the count
against a programmed window.

From every node at 0 V with the supplies stepped and no load, the macro
reaches power-good at 300 mV at every corner, in 802.6 ns (tt), 1263.1 ns
(ss_cold) and 1333.1 ns (ff_hot) (section 5). At 250 mV the start from 0 V
does not reach power-good (section 8). Once its output is up, the macro
runs from 250 mV: at 250 mV and 1 uA, from 0 to 70 C, pg stays high and
vout at least 134 mV above the rising threshold to 6 us after the start
(row pg_hold_250mV).

2. Block diagram
================

.. code-block:: text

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
                                                      |            |
                                        test, vddio --+--> atest   |
                                                                   |
                                 tester <-- kick_test (1.8 V) <----+

The oscillator also takes vout. A driver supplied from vout biases the
pair's gates near 0.52 V and gates a running footer, so the oscillator runs
at inputs where the pair's own threshold would stop it.

3. Pins
=======

The analog pins of the macro are listed below.

.. list-table::
   :header-rows: 1
   :widths: 12 8 16 64

   * - Pin
     - Dir
     - Level
     - Function
   * - vin
     - in
     - 0.25 to 0.6 V
     - Harvester input
   * - en
     - in
     - vin
     - Enable, high to run. Tied to vin by the node through 150 kohm and
       pulled low at hand-over. Supplies the p-well. Held low from the
       supply step, it does not hold the macro off (section 8)
   * - vout
     - out
     - up to 1.95 V
     - Pump output
   * - pg
     - out
     - vout
     - Power-good
   * - vddio
     - in
     - 1.8 V
     - Tester supply, 0 V or open in the field
   * - test
     - in
     - vddio
     - Test mode, 1 Mohm pull-down inside
   * - atest
     - out
     - analog
     - vout / 4 in test mode, isolated otherwise. Source resistance 1.0 to
       1.2 Mohm (section 6.1)
   * - pg_t
     - out
     - vddio
     - Power-good in the tester domain
   * - vss
     -
     - 0 V
     - Ground and substrate

The test controller kick_test sits in the vddio domain. Its pins are
listed below, all at vddio level.

.. list-table::
   :header-rows: 1
   :widths: 12 8 80

   * - Pin
     - Dir
     - Function
   * - tclk
     - in
     - Tester clock, rising edge active, 100 MHz at most
   * - trst_n
     - in
     - Reset, active low, asynchronous
   * - test
     - in
     - Test mode, high to operate. Low holds the controller cleared and its
       outputs low
   * - shift
     - in
     - Moves the shift chain one place at each tclk edge while no
       measurement runs
   * - sdi
     - in
     - Serial data into the chain
   * - start
     - in
     - Starts a measurement on its rising edge
   * - pg_t
     - in
     - Power-good from the shifter, asynchronous to tclk
   * - done
     - out
     - Measurement finished, held until the next start
   * - pass
     - out
     - Count within the window, valid while done is high
   * - sdo
     - out
     - Serial data out of the chain, count first

4. Operating conditions
=======================

Every figure in section 5 holds under the conditions below, with the load
on vout that its row names.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Quantity
     - Range
     - Note
   * - Input, open-circuit
     - 250 to 600 mV
     - Source resistance 10 ohm
   * - Temperature
     - 0 to 70 C
     -
   * - Load on vout
     - 5 pF, 0 to 2 uA
     - The 250 mV rows were run at 1 uA only
   * - Strap from vin to en
     - 150 kohm
     - Part of the node
   * - Tester supply vddio
     - 1.6 to 1.95 V, or 0 V
     - Test mode only

The sign-off corners are tt at 27 C, ss at 0 C with high resistor and
capacitor corners (ss_cold), and ff at 70 C with low resistor and capacitor
corners (ff_hot), with vddio at 1.8, 1.6 and 1.95 V. The output rows run at
0 and 70 C at every corner, and the detector rows at 0, 27 and 70 C.

5. Electrical characteristics
=============================

The table below gives every row of the specification with its limit, its
worst figure over the corners it is judged at, and where the figure comes
from. Whole-circuit rows simulate the oscillator and the pump from their
extracted layout (capacitance only) and the other blocks as schematics. The
figures were printed by ``signoff run signoff/seskickstart.toml`` in the
clean-clone run of ``.ci/run`` on this version (README, section 2), whose
last line is SIGNOFF OPEN. Open rows are listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 22 22 14 28 14

   * - Row
     - Bench, conditions
     - Limit
     - Figure (source)
     - Status
   * - function_typical
     - startup, tt, 300 mV, 1 uA
     - at most 300 ns
     - 89.8 ns (extracted)
     - met
   * - function
     - startup, every corner, 300 mV, 1 uA
     - at most 300 ns
     - 110.8 ns at ss_cold (extracted)
     - met
   * - pg_delay_250mV
     - startup, every corner, 250 mV, 1 uA, after 1 us held at the running state
     - at most 300 ns
     - 152.1 ns at ss_cold (extracted)
     - met
   * - vout_300mV_2uA
     - loaded, every corner, 0 and 70 C, 2 uA
     - at least 1.4 V
     - 1.419 V at ff_hot, 70 C (extracted)
     - met
   * - vout_600mV_noload
     - noload, every corner, 0 and 70 C
     - at most 1.95 V
     - 1.838 V at ss_cold, 0 C (extracted)
     - met
   * - pg_threshold
     - pgood, every corner, 0, 27, 70 C
     - 0.88 to 1.12 V
     - 0.956 to 1.029 V (schematic)
     - met
   * - pg_threshold_mismatch
     - pgood, 30 seeds at each corner and temperature
     - 0.88 to 1.12 V
     - 0.932 to 1.045 V (schematic)
     - met
   * - pg_hysteresis
     - pgood, every corner, 0, 27, 70 C
     - at least 50 mV
     - 97.7 to 127.9 mV (schematic)
     - met
   * - pg_hysteresis_mismatch
     - pgood, 30 seeds at each corner and temperature
     - at least 50 mV
     - 92.6 to 135.5 mV (schematic)
     - met
   * - iin_300mV_typical
     - loaded, tt, 300 mV, 2 uA
     - at most 1.5 mA
     - 2.537 mA (extracted)
     - open
   * - iin_disabled
     - disabled, ff_hot, 600 mV
     - at most 10 uA
     - 10.25 uA from the disabled operating point, vout at 0.50 V (extracted)
     - open
   * - footer_drop_300mV
     - loaded, every corner, 2 uA, gb and en started at their running
       levels
     - at most 20 mV
     - 14.9 mV at ff_hot (extracted)
     - met
   * - osc_startup_250mV
     - oscstart, every corner, from rest
     - at least 1 V/V
     - 0.415 V/V at ff_hot, from rest with tank noise (extracted)
     - open
   * - pg_startup
     - pgstart, every corner
     - at least 0.9 A/A
     - 1.00 A/A (schematic)
     - met
   * - divider_current
     - testpath, every corner, 1.95 V
     - at most 0.5 uA
     - 0.361 uA at ff_hot (schematic)
     - met
   * - cold_start_model
     - model, every corner, 300 mV
     - at most 1 us
     - 948.9 ns at ff_hot (model)
     - met
   * - model_agreement
     - model, every corner, 300 mV, 1.0 V
     - at most 15%
     - 3.91% at ss_cold (model against extracted)
     - met
   * - ctrl_bench
     - ctrl_sim, Icarus
     - 0 failures
     - 0 in 646 checks (RTL)
     - met
   * - ctrl_reset
     - ctrl_sim, Icarus
     - 0 unknown outputs
     - 0 in 294 samples (RTL)
     - met
   * - ctrl_routed
     - ctrl_flow
     - 0 violations
     - 0 (routed)
     - met
   * - ctrl_setup_slow
     - ctrl_flow, ss, 100 C, 1.60 V, 5% derate
     - at least 0 ns
     - 2.05 ns (routed)
     - met
   * - ctrl_hold_slow
     - ctrl_flow, ss, 100 C, 1.60 V, 5% derate
     - at least 0 ns
     - 0.81 ns (routed)
     - met
   * - ctrl_setup_fast
     - ctrl_flow, ff, -40 C, 1.95 V, 5% derate
     - at least 0 ns
     - 3.16 ns (routed)
     - met
   * - ctrl_hold_fast
     - ctrl_flow, ff, -40 C, 1.95 V, 5% derate
     - at least 0 ns
     - 0.21 ns (routed)
     - met
   * - divider_error (stretch)
     - testpath, every corner
     - at most 1%
     - 0.29% at ss_cold (schematic)
     - met
   * - osc_start_200mV (stretch)
     - oscstart, tt, 200 mV
     - at least 1 V/V
     - 0.0007 V/V (extracted)
     - missed

The project's own rows, from the same run, are listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 22 14 28 14

   * - Row
     - Bench, conditions
     - Limit
     - Figure (source)
     - Status
   * - testpath_ioff
     - testpath, vddio at 0 V or open
     - at most 10 nA
     - 5.2 nA at ff_hot (schematic)
     - met
   * - pg_false_start
     - pgstart, ramp from 0 V
     - 0 V
     - 0 V (schematic)
     - met
   * - pgt_cold
     - modes, vout at 0 V, vddio on
     - at most 0.18 V
     - 8.1 mV at ss_cold (schematic)
     - met
   * - fg_monotonic
     - fgsweep, 250 and 600 mV
     - at most 10 mV
     - 4.7e-7 mV at tt, 250 mV (extracted)
     - met
   * - pump_forward_bias
     - pumpbias, 600 mV
     - at most 400 mV
     - 831 mV at ss_cold, 357 mV at tt (extracted)
     - open
   * - pump_rest_start
     - pumpzero, 300 mV, 0.30 V clocks
     - at least 0.9 V
     - 0.806 V at ss_cold (extracted)
     - open
   * - clamp_hot
     - clamp, every corner, 1.40 V, 70 C
     - at most 5 uA
     - 8.63 uA at ff_hot (schematic)
     - open
   * - clamp_cold
     - clamp, every corner, 1.90 V, 0 C
     - at least 300 uA
     - 379 uA at ff_hot (schematic)
     - met
   * - pump_hot
     - pumpchain, ss, 70 C, 300 mV, into 1.40 V
     - at least 25 uA
     - 17.6 uA (extracted)
     - open
   * - driver_stop
     - modes, every corner, en pulled low while running
     - at most 1 us
     - no stop within the 2 us run at tt and ss_cold (2.12 and 2.60 us in
       hand runs of the same deck to 6 us), 0.30 us at ff_hot
       (extracted)
     - open
   * - ng_enable
     - oscstart from rest, every corner, 250 mV
     - at most 20 mV
     - 0 mV, ng above en at every corner (schematic)
     - met
   * - iin_disabled_held
     - disabled, vout held at 1.5 V, ff_hot, 600 mV
     - at most 10 uA
     - 6.36 uA (extracted)
     - met
   * - gb_handover
     - gbramp, every corner, 300 mV
     - within 20 mV
     - -214.2 mV at ss_cold (schematic)
     - open
   * - pg_ramp_delay
     - pgramp, every corner, ramp from rest at 1.5 mV/ns
     - 0 to 100 ns
     - 83.6 ns at ss_cold (schematic)
     - met
   * - vddio_cold_current
     - modes, every corner, vout at 0 V, test low
     - at most 10 nA
     - 1.28 nA at ff_hot (schematic)
     - met
   * - pg_hold_250mV
     - running, every corner, 0 and 70 C, 250 mV, 1 uA, from 50 mV below
       the threshold to 6 us after the release; lowest 10 ns mean of vout
       from 200 ns after power-good, less the rising threshold
     - at least 0 mV
     - 134.5 mV at ff_hot, 70 C (extracted)
     - met
   * - pg_stays_250mV
     - running, as pg_hold_250mV; time that pg spends low after its rise
     - 0 ns
     - 0 ns at every corner (extracted)
     - met
   * - osc_swing
     - oscrun (``signoff/osc.toml``), 300 mV, vout at 1.0 V
     - at least 1.6 V/V
     - 2.13 V/V at ss_cold (extracted)
     - met
   * - pump_current_250mV
     - pumpload (``signoff/pump.toml``), 250 mV, 0.40 V clocks
     - at least 6 uA
     - 4.57 uA at ss_cold (extracted)
     - open

The start from every node at 0 V at 300 mV, supplies stepped and no load,
is plotted below (``signoff sim signoff/seskickstart.toml cold --corner C
--at vdd=0.25,0.3`` on the netlist of this version, oscillator and pump
extracted, drawn by ``benches/plot.py cold``). Power-good asserts at
802.6 ns (tt), 1263.1 ns (ss_cold) and 1333.1 ns (ff_hot), against the 1 us
that the model meets (design notes, sections 4.45, 4.48 and 8.3). At
250 mV no corner reaches power-good within the 1.5 us of the run; vout ends
at 0.842 V (tt), 0.525 V (ss_cold) and 0.332 V (ff_hot).

.. image:: cold_start.png

The start-up at typical from 50 mV below the rising threshold, after 1 us
held there at the running state, is plotted below from the release
(bench ``startup`` of the same run, tt, 250 and 300 mV, drawn by
``benches/plot.py startup``).

.. image:: startup_tt.png

The macro left running at 250 mV and 70 C for 6 us after the release from
50 mV below the rising threshold, with 1 uA on vout, is plotted below at
the three corners (bench ``running`` of the clean-clone ``signoff run``
of this version, the 70 C runs drawn by ``benches/plot.py running``). fg lies on vout, and
ng decays through rng after power-good while the lvt pair keeps the output.

.. image:: running_70C.png

The detector's thresholds over 30 seeds at tt, 0, 27 and 70 C are plotted
below (``signoff sim signoff/seskickstart.toml pgood --corner tt --samples
30``, drawn by ``benches/plot.py mismatch``). The dashed lines are the
limits of the rising threshold.

.. image:: pg_mismatch.png

The model's output against load at tt is plotted below, with the
transistor points at 300 mV (``make model``, drawn by ``model/table.py``).
The plot was drawn before the gate bias change of design notes,
section 4.32, and before the native cold-start cell was in the macro.
``make model`` was not rerun on this version, whose model figures are those
of section 5.
The model's clock swing and stage conductance follow vout between
oscillator and stage runs at 0.95, 0.975, 1.025 and 1.4 V, and below 0.95 V
it has no clocks (design notes, section 8).

.. image:: model_load.png


6. Test mode
============

6.1 Sequence
------------

The tester powers vddio, raises test, loads a window into kick_test, and
raises en and start on the same tclk edge. kick_test counts tclk cycles
until power-good arrives as pg_t, and reports done and pass. A start is
accepted only while the synchronised pg_t is low, and a charged output
gives a short count, so the output must be discharged before each
measurement.

The discharge step does not work yet. The intended step holds en low until
atest is below 5 mV, but atest shows vout / 4 only while vout is above the
threshold of the divider's top switch, and below it atest reads near 0 V.
Operating points of the macro at 300 mV with en at 0 V, test high and vddio
at 1.8 V (hand runs on the netlist of bench loaded) give:

.. list-table::
   :header-rows: 1

   * - Corner, load
     - vout
     - atest
   * - tt, 1 uA
     - 0.148 V
     - 0.26 mV
   * - tt, none
     - 0.290 V
     - 23.1 mV
   * - ss_cold, none
     - 0.294 V
     - 0.43 mV
   * - ff_hot, none
     - 0.282 V
     - 65.9 mV

So the wait ends at once with vout not discharged at tt with 1 uA and at
ss_cold, and never ends at tt and ff_hot with no load, where the start
chain holds vout near the input. Both are open in ``signoff/pending``
(chain_dc_path, tester_sequence).

In test mode atest shows vout / 4 through the switched divider. The pad's
source resistance is 1.12 Mohm at tt (1.01 at ff_hot, 1.22 at ss_cold),
three units of the divider in parallel with the fourth, so a meter of
10 Mohm reads 10.2% low at tt (9.3 to 11.0% over the corners). The
divider figures of section 5 assume the fixture's load of 1 Gohm and 10 pF
on atest (``signoff sim`` of ``testpath``, 1.0 V).

6.2 Measurement
---------------

pg_t passes two flip-flops before any logic reads it. A measurement begins
at the first tclk edge that samples start high after it was low (the start
edge). The count then rises by one at every edge at which the synchronised
pg_t is still low, and the measurement ends at the first edge that finds it
high. If k is the number of edges after the start edge up to and including
the first one that samples pg_t high, the count is k + 1, and done rises two
edges after that sample. pg_t rising 42.3 periods after the start edge, for
example, gives a count of 44.

The count is 10 bits wide and saturates. A count that reaches 1023 ends the
measurement as a time-out with pass low, so a measured count lies between 0
and 1022. A start refused because pg_t is already high ends at once with a
count of 0. A pg_t that rises less than two periods before the start edge is
not yet through the synchroniser and gives a count of 0 or 1, so the window's
low bound should be 2 or more. A second rising edge of start during a
measurement is ignored, as is shift.

The outcomes are summarised below.

.. list-table::
   :header-rows: 1

   * - Case
     - done
     - pass
     - Count
   * - pg_t seen
     - high
     - low <= count <= high
     - k + 1, at most 1022
   * - Time-out
     - high
     - low
     - 1023
   * - Start refused
     - high
     - low
     - 0

Both window bounds are inclusive, and a window with low above high never
passes.

6.3 Shift chain
---------------

The count and the two window bounds form one chain of 30 places. While shift
is high and no measurement runs, every tclk edge moves the chain one place
towards sdo and takes sdi into place 29. sdo shows place 0, so count bit 0 is
on sdo before the first shift. The places are listed below.

.. list-table::
   :header-rows: 1

   * - Place
     - Register bit
     - Bit of a 30-bit frame
   * - 0 to 9
     - count[0] to count[9]
     - 1 to 10
   * - 10 to 19
     - low[0] to low[9]
     - 11 to 20
   * - 20 to 29
     - high[0] to high[9]
     - 21 to 30

A frame of 30 shifts reads out the count and both bounds, least significant
bit first, and loads the next window in the same order. The bounds read back
confirm the window that was loaded before the measurement.

6.4 Reset and test low
----------------------

trst_n low clears every register at once. It is timed for recovery and
removal against tclk, so it must be released with the same input timing as
the other inputs. test low clears the same registers at every tclk edge, and
done, pass and sdo are gated with test, so they are low even before the
first edge after power-up. The window is lost when test falls and must be
loaded after test rises.

6.5 Timing
----------

kick_test is synthesised and routed on sky130_fd_sc_hd by the stock OpenROAD
flow (``flow/kick_flow.py``) with the constraints below, from
``flow/kick_test.sdc``.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - tclk period
     - 10 ns
   * - Clock uncertainty
     - 0.20 ns setup, 0.05 ns hold
   * - Derate
     - 0.95 early, 1.05 late, cells and nets
   * - Input delay of trst_n, test, shift, sdi, start
     - 1.0 ns min, 3.0 ns max
   * - Output delay
     - 0 ns min, 3.0 ns max, 20 fF load
   * - Input drive
     - sky130_fd_sc_hd__buf_2
   * - pg_t
     - at most 10 ns to the synchroniser, no hold check

The slow corner is sky130_fd_sc_hd__ss_100C_1v60 and the fast corner
sky130_fd_sc_hd__ff_n40C_1v95. Each slack is taken by OpenSTA from the
routed block with that corner's Liberty alone. The flow's extraction has one
nominal RC corner, which serves both. The block holds 252 cells besides 46
tap cells (36 flip-flops) on a die of 70 by 70 um.

6.6 Test mode on the transistors
--------------------------------

``make testmode`` runs kick_test in Icarus through ngspice's d_cosim with the
whole transistor macro at tt and 300 mV. Its result is recorded in the
design notes, section 9.

7. Layout
=========

The oscillator and the pump are drawn by ``layout/core.py`` with gdstk.
Both cells are clean in Magic's and KLayout's DRC and match their
schematics in netgen's LVS (``signoff run signoff/osc.toml`` and
``signoff/pump.toml``). Every whole-circuit row simulates their
capacitance-only extraction. The spirals, the detector, the shifter, the
clamp, the test path and kick_test are not drawn.

The oscillator's pair is interdigitated A B B A in one p-well with the
footer halves outside it, and clk and clkb run as a matched pair. The pump
is a column of seven stages on one clock pair, each stage's capacitors
mirrored about it.

.. image:: osc_layout.png

.. image:: pump_layout.png

8. Limitations
==============

At 300 mV the macro starts from every node at 0 V at every corner, but at
ss_cold and ff_hot later than the 1 us of the cold-start row (section 5).
At 250 mV the start from 0 V does not reach power-good: no corner reached
it within the 1.5 us of ``make cold``. The lvt pair can't start from noise
at its own input, because a cross-coupled pair on this tank starts only
when its fT exceeds about 200 MHz x C / Cgg, and nfet_01v8_lvt reaches 9 to
60 MHz with gate and body at 300 mV. The native pair of cell coldstart
starts the tank from noise, and a chain of native diodes (cell pumpstart)
carries vout from 0 V, because the boosted pump does not pump from rest
with the small clocks of a starting tank (design notes, sections 4.18 and
4.30). The chain loads the tank, so the oscillator's start from rest at
250 mV reaches 0.415 V/V at ff_hot against 1 V/V (row osc_startup_250mV).
The whole-circuit rows of section 5 start near their operating point, as
the specification allows.

en held low does not hold the macro off at power-up. The lift capacitor
leaves the native footer gate above ground after the supply step, so the
native path runs for microseconds: with en held low from the step (bench
``tester``, tt, 300 mV) vout reaches 0.67 V at 400 ns and the macro draws
1.37 mA. The 10.25 uA of row iin_disabled holds only once the footer gate
has been pumped below ground. The ring that pumps it does not oscillate at
250 and 300 mV, so there the native stack is not cut while disabled or
after power-good (design notes, section 4.31).

The other open figures are listed below with their causes.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Cause
   * - Input current at 300 mV, tt
     - The boosted pump lifts vout to about 1.6 V, where the clamp takes
       the surplus, and the native pair loads the tank (sections 4.14,
       4.20 and 4.31).
   * - Input current when disabled at 600 mV, ff_hot
     - 10.25 uA against 10 uA, with the start chain holding vout at 0.50 V
       and 4 uA in the node's strap (sections 4.40 and 4.49).
   * - Pump current into 1.12 V at 250 mV, ss_cold (pump alone)
     - 4.57 uA on the extracted pump against a budget of 6 uA. Power-good
       at 250 mV is met without it (sections 4.29 and 4.32).
   * - Pump junction forward bias at 600 mV, ss_cold
     - 831 mV on the extracted pump, against 400 mV (section 4.21).
   * - Clamp current at 1.40 V, 70 C
     - 5.7 to 8.6 uA against a budget of 5 uA (sections 4.17 and 4.19).
   * - Stop after en falls
     - 2.12 us at tt and 2.60 us at ss_cold (hand runs of bench modes to
       6 us), and not within 2 us at ff, 0 C (sections 4.25, 4.33, 4.47,
       4.49 and 6).
   * - Pump current into 1.40 V at 300 mV, ss, 70 C
     - 17.6 uA on the extracted pump against a budget of 25 uA (sections
       4.15 and 4.29).

Every open item stands in ``signoff/pending`` with its figure.

The detector's preamplifier loads are res_xhigh_po, whose temperature
coefficient ngspice drops, so the detector's figures at 0 and 70 C don't
carry the drift of those loads. A res_high_po load of the same value was
too slow (design notes, section 4.27).
