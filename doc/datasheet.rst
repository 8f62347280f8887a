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
oscillates near 1.3 to 1.6 GHz. The pair and its footers sit in an isolated
p-well tied to the enable pin, so the sources are forward-biased by about
the input while enabled and the well is grounded when disabled. The drains
swing from near ground to about twice the input and drive a six-stage
cross-coupled charge pump on cap_mim_m3_1 directly. A two-junction clamp
limits the output, a self-biased detector asserts power-good, a level
shifter carries power-good into a 1.8 V tester domain, and a switched
res_high_po divider shows a quarter of the output at a pad in test mode.
The test controller kick_test counts tester clocks from the start of a
measurement to power-good and checks the count against a programmed window.

The macro runs from 250 mV once its output is up. It does not start from an
output of 0 V (section 8).

2. Block diagram
================

.. code-block:: text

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
     - Enable, high to run. Tied to vin by the node through 100 kohm and
       pulled low at hand-over. Supplies the p-well.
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
     - vout / 4 in test mode, isolated otherwise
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

Every figure in section 5 holds under the conditions below unless its row
says otherwise.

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
     -
   * - Strap from vin to en
     - 100 kohm
     - Part of the node
   * - Tester supply vddio
     - 1.6 to 1.95 V, or 0 V
     - Test mode only

The sign-off corners are tt at 27 C, ss at 0 C with high resistor and
capacitor corners (ss_cold), and ff at 70 C with low resistor and capacitor
corners (ff_hot), with vddio at 1.8, 1.6 and 1.95 V. The output rows run at
0 and 70 C at every corner, and the detector rows at 0, 27 and 70 C.

ELECTRICAL

6. Test mode
============

6.1 Sequence
------------

The tester powers vddio, raises test, loads a window into kick_test, and
raises en and start on the same tclk edge. kick_test counts tclk cycles
until power-good arrives as pg_t, and reports done and pass. Before each
measurement the tester holds en low until atest is below 5 mV, because a
start is accepted only while the synchronised pg_t is low and a charged
output would give a short count. In test mode atest shows vout / 4 through
the switched divider.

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

TESTMODE_RUN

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

LIMITATIONS
