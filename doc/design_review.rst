.. ---------------------------------------------------------------------------
.. design_review.rst: findings against the plan and their cover
.. ---------------------------------------------------------------------------

=============================
seskickstart design review
=============================

1. Plan review
==============

The plan was reviewed against the specification before any design work, by
a review that had no part in the plan. Each finding below came with a
concrete failing case. The table gives the
case, its severity, the fix taken into the design, and the bench, row, test or
run that shows it if it comes back. A cover that belongs to a part not built
yet names that part, and the part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover
   * - 1
     - Pump switches see 0.34 to 0.42 V of gate drive at 250 mV, ss, 0 C
       against thresholds near 0.5 and 0.6 V, so transfer stalls.
     - high
     - Low-Vt switches with body bias, characterised as one stage at
       250 mV, ss, 0 C against 0.20 V a stage at 6 uA.
     - Bench ``pumpstage`` at ss_cold and 250 mV (design notes, section 2);
       row pg_delay_250mV at every corner.
   * - 2
     - A three-junction clamp can't hold 1.90 V at ff, 0 C and also stay under
       5 uA at 1.40 V, 70 C. The corners never paired ff with 0 C.
     - high
     - Two small junctions in series. Output rows run at 0 and 70 C at every
       corner.
     - Rows vout_300mV_2uA and vout_600mV_noload at both temperatures; bench
       ``clamp`` at 0 and 70 C.
   * - 3
     - An enable buffer at input level can't drive the footer gate and
       p-well in 20 ns, and an OR with the tester's enable adds a slow path.
     - high
     - No buffer. en drives the footer gate and p-well directly, strapped to
       vin by the node. The tester raises en and start on one tclk edge.
     - Benches tie en to vin through the 100 kohm strap, so its current counts
       in iin_300mV_typical and iin_disabled.
   * - 4
     - Four 1.1 Mohm units draw 0.513 uA at ff, 70 C, low res.
     - high
     - Four 1.5 Mohm units.
     - Row divider_current at every corner.
   * - 5
     - With vddio at 0 V or open, a pfet top switch gated from test conducts
       and the divider drains vout.
     - high
     - test shifted into the vout domain, switch gate defaults off, weak
       pull-down on test. Field benches run with vddio at 0 V.
     - Project row testpath_ioff (under 10 nA); benches ``loaded``,
       ``noload``, ``disabled`` with vddio at 0 V; bench ``modes``.
   * - 6
     - vout settles slower than the 300 ns run, so a start at 1.6 V reads
       above 1.4 V even when the loaded level is 1.3 V.
     - medium
     - ``loaded`` starts at 1.40 V and ``noload`` at 1.95 V with the pump
       stages at their levels; ``loaded`` prints the slope of the last 50 ns.
     - Benches ``loaded`` and ``noload``; known-answer tests of the mean and
       slope in ``tests/test_measure.py``.
   * - 7
     - 50 mV below the rising threshold lies inside the hysteresis band, so
       pg may already be high and the delay reads 0.
     - medium
     - Detector started low by .ic; the run fails unless pg is below 10% of
       vout at t = 0; only an edge after t = 0 counts.
     - Bench ``startup``; tests of the delay measurement on a trace that
       starts high.
   * - 8
     - A symmetric oscillator starts from round-off, so its start time follows
       the tolerances.
     - medium
     - Seeded differential trrandom current sized from the tank's .noise.
     - Bench ``oscstart``, row osc_startup_250mV.
   * - 9
     - A second measurement from a charged vout gives a short count.
     - medium
     - kick_test accepts start only while the synchronised pg_t is low.
     - Cases refused, pg_half_before and pg_one_and_half_before of bench
       ``ctrl_sim``, row ctrl_bench.
   * - 10
     - 1.7 uA net charges 5.2 pF by 50 mV in 153 ns against 150 ns, and the
       internal capacitance on vout was not counted.
     - medium
     - Pump budget of 6 uA into 1.12 V at 250 mV, ss, 0 C, and 5.35 pF on
       vout.
     - Row pg_delay_250mV at every corner; bench ``pumpstage``.
   * - 11
     - About 0.5 pF of tank resonates at 2.25 GHz, not 1.6 GHz.
     - medium
     - Capacitance budget per side inside 0.78 to 1.50 pF; pair sized from
       the gm/ID tables.
     - Frequency printed by ``oscstart`` and by bench ``model``
       (clock_ghz), which takes it.
   * - 12
     - A footer gated at the input needs about 40 mm for 15 mV at 0.5 mA and
       leaks too much when off.
     - high
     - Pair AC-coupled and biased from en, so disabled the pair and footer
       are two off devices in series. Footer states read from the tables.
     - Row footer_drop_300mV at every corner, row iin_disabled. See finding
       14, which found the estimate held.
   * - 13
     - Threshold shares of 40, 25 and 40 mV add to 105 mV against 90 mV.
     - low
     - Process 30, temperature 20, mismatch 40 mV.
     - Rows pg_threshold and pg_threshold_mismatch at 0, 27 and 70 C.

2. Second review of the plan
============================

A second reading of the plan and the specification gave the two cases below.
Each was checked against the design as built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R1
     - The en strap had no value. A wire would short the harvester when the
       node pulls en low, and a bench that drives en directly omits its
       current. A resistor large enough for 10 uA disabled slows en.
     - high
     - The strap is 100 kohm (6.0 uA at 600 mV, ff, 70 C, inside the
       10 uA). en loads the cold-start footer, the p-well and the n+
       junctions in it, 1.1 to 1.65 pF, so its time constant is about
       150 ns. Every bench feeds en through the strap.
     - Benches ``disabled`` (strap current inside iin_ua), ``loaded``,
       ``startup``, ``oscstart``. Bench ``model`` prints the en rise
       (t_en_ns) within the cold-start time.
   * - R2
     - At a cold start the detector's junctions carry almost nothing near
       0.5 V, so an offset can raise pg early, and the node then disables the
       macro. No row limited it, and no run started from 0 V.
     - high
     - The comparator output has a defined low below its working range.
       ``pgood`` ramps from 0 V, so a false high reads as a low threshold in
       every mismatch sample. ``pgstart`` prints the highest vout with pg
       falsely high. A cold whole-circuit start is the make target ``cold``.
     - Rows pg_threshold and pg_threshold_mismatch; project row
       pg_false_start; ``make cold``, recorded in the design notes.

3. Review of the changed oscillator
===================================

The gm/ID tables showed that the plan's footer and start-up can't work at the
specification's inputs on this kit (finding 14). The oscillator was changed:
a second footer gated from vout by an en-controlled driver, the pair's gates
biased near 0.5 V from that driver, and the node's strap fixed. The changed
plan was then reviewed against the specification afresh, by a review that
had no part in the change and set out to break it. Its cases were worked by
hand and by short ngspice runs on the cells of that moment (findings 15 to
21).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover
   * - 14
     - nfet_01v8_lvt at vgs = vbs = 0.3 V carries 8 nA/um at tt and 1 nA/um
       at ss, 0 C. A footer gated at 300 mV then needs tens of mm for 0.5 mA
       at 15 mV, and the pair's fT (60 MHz at tt) is far below the
       200 MHz x C/Cgg that a start from noise needs with this tank. With
       gates at vin the pair does not even sustain at 300 mV.
     - high
     - A second footer gated from vout by an en-controlled driver. The pair's
       gates are biased near 0.5 V from the same driver. The oscillator gains
       a vout port.
     - Rows footer_drop_300mV, function_typical, iin_300mV_typical;
       ``oscstart``; ``make cold``.
   * - 15
     - With vout at 0 V the gate bias is 0 V, so nothing starts at any input
       (fT near 1 MHz). The operating point leaves vout at 14 mV (300 mV)
       and 83 mV (600 mV).
     - high
     - Open. A second 4 Mohm feed from en to the gate bias put the gates
       near vin with vout at 0 V, but no start followed (design notes,
       section 4.8), and at 250 mV it pulled the bias below what the pair
       needs at ss, 0 C, so it was removed (section 4.32).
     - ``make cold`` at 300 and 600 mV; row osc_startup_250mV (open);
       row cold_start_model (open, the model prints no start).
   * - 16
     - The tester holds en low until atest is below 5 mV, so every test
       measurement is a cold start, and no die can pass.
     - high
     - Open. The test procedure must start from a vout that the macro can
       restart from, or at an input above the cold-start input. It belongs
       to kick_test, which refuses a start with pg_t high but can't make a
       cold start possible.
     - ``make testmode`` runs kick_test with the transistor macro from a
       discharged vout (design notes, section 9).
   * - 17
     - With en high the release pull-up, whose current grows with vout - en,
       beats the en-gated input of the footer driver at high vout. fg falls
       at 1.32 V (ss, 0 C, 250 mV), 1.62 V (ss, 0 C, 300 mV) and 1.73 V
       (tt, 27 C, 250 mV), and the oscillator stops until vout falls back by
       about 0.3 V.
     - high
     - Fixed. The pull-up is a pfet mirror of a native device at vgs = 0,
       a current that hardly grows with vout (design notes, section 4.25).
     - Project row fg_monotonic: bench ``fgsweep`` sweeps vout from 0.5 to
       1.95 V and back with en at vin, at every corner at 250 and 600 mV.
   * - 18
     - Hand-over takes 0.25 us (vout 1.4 V) to 2.6 us (vout 1.0 V) at tt,
       with the oscillator drawing 0.6 mA from the input meanwhile.
     - low
     - Open. Bench ``modes`` measures the stop time over a 2 us run, and
       the bound is 1 us. The pull-up that fixed finding 17 is slow at 0 C
       (design notes, section 4.33).
     - Project row driver_stop (``modes``, t_stop_ns).
   * - 19
     - A brown-out below about 0.7 to 0.9 V of vout stops the pump, and the
       gate bias then decays, so nothing restarts.
     - high
     - Open. The feed from en of finding 15 is gone (design notes,
       section 4.32). The lowest vout at which the oscillator sustains is a
       missing row.
     - ``make cold``; the row comes with the corner work.
   * - 20
     - en carries 1.1 to 1.65 pF (p-well and the n+ junctions in it), not
       0.5 pF, so 300 kohm gives 0.33 to 0.5 us. The gate bias node carries
       3 pF through 4 Mohm, about 7 us to charge from 0 V.
     - medium
     - The strap is now 100 kohm (6.0 uA at 600 mV, ff, 70 C, inside
       10 uA). The gate bias delay goes into the model.
     - Row iin_disabled; bench ``model`` (t_en_ns).
   * - 21
     - pfet_01v8 at W 0.42, L 20 stops ngspice at ss (Pclm not positive),
       and nfet_01v8_lvt at w=4, nf=2 at ff.
     - medium
     - Not reproduced: an operating point of both sizes at ss 0 and 27 C and
       ff 0 and 70 C ran clean, and ``loaded`` ran at ss_cold and ff_hot.
     - Every signoff run at ss_cold and ff_hot.

That review also checked, and found no fault in, the oscillator running at
300 mV (0.56 to 0.67 V peak to peak, 0.68 mA, 10 mV across the footers), at
250 mV, ss, 0 C with vout from 0.95 to 1.25 V (0.45 to 0.54 V peak to peak),
the gate bias over corners (0.47 to 0.55 V), the load of the bias branch on
vout (0.11 uA), the disabled leakage, the cancelling of the gate-swing
currents in the bias node, en at 600 mV and the tester domain with vddio at
0 V or open.

4. Review of the cold-start path
================================

The plan's third version added a native cold-start pair that shares the
tank and hands over to the lvt pair at power-good. That version was
reviewed against the specification by a review that had no part in it.
Its five findings are listed below with the state of the design as built.
Findings 22 to 26 are the review's findings 14 to 18.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover
   * - 22
     - gb charges 2.4 pF through two 4 Mohm feeds (one 6 Mohm feed from fg
       since design notes, section 4.32), a time constant of 1.25 to
       4.8 us, so the lvt pair would take over at power-good with its gates
       near 0.21 V and stop.
     - high
     - Open. A fast charge path needs several uA from vout while vout is
       still rising, and no cold start carries vout there yet, because the
       pump does not pump from rest (design notes, section 4.30).
     - ``make cold`` prints gb at hand-over once a cold start reaches
       power-good; item gb_fast_path in ``signoff/pending``.
   * - 23
     - At 250 mV both pairs are partly on near 0.7 V of vout and power-good
       never asserts.
     - high
     - Hand-over follows pg, so it inherits the detector's 94 to 135 mV of
       hysteresis. Not exercised, because no cold start reaches the
       threshold yet.
     - ``make cold`` at 250 mV at every corner (vout 200 ns after
       hand-over); row pg_delay_250mV.
   * - 24
     - A DC-coupled native pair can't be blocked when disabled, and the
       footer needed for a start at ss, 0 C leaks far more than 3.5 uA.
     - high
     - Fixed in the second design. AC-coupled native gates biased from en,
       with a native footer stack, gave about 0.46 mS a side at ss, 0 C per
       uA of leakage at ff, 70 C in three sizings (design notes,
       section 4.22). The cell as built pumps its footer gate to about
       -0.27 V from vin while en is low or pg is high, which cuts the
       native leakage about a hundredfold at ff, 70 C, and the strap is
       150 kohm (section 4.31). Below 300 mV the ring does not run, so
       there the stack is not cut.
     - Rows iin_disabled and osc_startup_250mV; item coldstart_low_input
       in ``signoff/pending``.
   * - 25
     - A feed from en that pg grounds through a resistor makes en sag with
       the strap, and the footer driver cycles.
     - medium
     - pg opens a native series switch in the footer gate's feed, and the
       negative pump holds the gate below ground while pg is high (design
       notes, section 4.31). The current that en then gives the cell was
       not measured on its own. The footer driver's pull-up is now a mirror
       of a native device at vgs = 0, which does not grow with vout.
     - Project row fg_monotonic (bench ``fgsweep``, every corner, 250 and
       600 mV); row footer_drop_300mV; bench ``modes`` (t_stop_ns).
   * - 26
     - At 70 mV of hysteresis and 13 mV of sigma, 6% of seeds fall under
       50 mV, so the 270-sample row fails.
     - high
     - Fixed. The switched r0 sets 100 to 127 mV nominal at the nine
       points, and a resistor-loaded preamplifier ahead of the decision
       stage holds the hysteresis sigma to 3.0 to 4.8 mV.
     - Rows pg_hysteresis and pg_hysteresis_mismatch at 0, 27 and 70 C.


5. Review of the negative-gate cold-start cell
==============================================

The second design of the cold-start cell (design notes, section 4.31)
changed the plan: the native pair's gates are biased from vin, a single
native footer is cut by pumping its gate ng below ground from vin while en
is low or pg is high, en reaches ng through a native series switch and
200 kohm, and the strap is 150 kohm. That change was reviewed against the
specification and the plan by a review that had no part in it, with its
own operating points and transients on the kit. Its findings are listed
below as numbers 27 to 34, with the state of the design. The review worked
from the plan's text, which did not name the nfet that grounds the feed's
lower end while pg is high, so its first finding was checked against the
netlist.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover
   * - 27
     - Where the ring stalls (250 and 300 mV at tt and ss, 0 C), nothing
       drives ng after power-good, so it keeps the en level and the native
       path draws 1.13 mA at 300 mV, tt.
     - high in the review
     - Not the case in the cell as built: pg grounds the feed's lower end
       through an lvt nfet, so ng falls to 0 V through the 200 kohm. At
       ng = 0 V the review gives 13 uA at 300 mV, tt. Below 300 mV the
       native footer is not cut below 0 V.
     - Item coldstart_low_input in ``signoff/pending``.
   * - 28
     - With its footer off the native pair still loads the tank after
       hand-over, through its common source: 72 uW at 300 mV, tt
       (0.12 to 0.24 mA at vin), 475 uW at 600 mV, ff, 70 C.
     - high
     - Open. Biasing the pair's gates from vss while pg is high would cut
       the loss to about 8 uW. Row iin_300mV_typical was already missed.
     - Row iin_300mV_typical (open).
   * - 29
     - While pg is high the native series switch sits at vgs = 0 and
       passes current from en, so en sags through the 150 kohm strap
       (0.95 to 1.19 uA at 600 mV, ff, 70 C in the review, which assumed
       the feed's lower end below ground).
     - medium
     - Open. The lower end is at 0 V in the cell as built, so the current
       is the switch's leakage at vgs = 0. A switch in the ng p-well,
       driven from an inverter between vin and ng, would cut it.
     - Row footer_drop_300mV at every corner.
   * - 30
     - ng charges from en through 350 kohm into 1.65 to 3.4 pF, so the
       pair reaches the tank's loss 0.44 to 0.57 us after enable at
       300 mV, ss, 0 C, and the cold-start budget grows to 1.14 to 1.27 us
       against the 1 us row.
     - high
     - Open. A vin-supplied buffer gated by en would drive ng. The model
       does not yet hold the cell.
     - Row cold_start_model (open).
   * - 31
     - The native pair adds 0.57 to 0.82 pF a side to the tank, not
       0.4 pF, so the tank runs near 1.16 GHz and the pump gives about 11%
       less at 250 mV, ss, 0 C.
     - medium
     - Open. The pair has twice the start margin at 245 mV, ss, 0 C and
       could shrink.
     - Row pg_delay_250mV at every corner.
   * - 32
     - gb through 6 Mohm alone can't settle before hand-over, so the lvt
       pair takes over at half its bias and the hand-over cycles.
     - high
     - Open, as finding 22.
     - Item gb_fast_path in ``signoff/pending``.
   * - 33
     - The test-mode count depends on how long en was held low, because
       ng starts near 0 V after a short low and at the pumped level after
       a long one (about 25 to 30 tclk cycles at 300 mV, ff, 70 C).
     - low
     - Open. A minimum en-low time before start belongs in the test
       procedure.
     - ``make testmode``.
   * - 34
     - Disabled where the ring stalls, the native path draws 17 uA at
       300 mV, tt, and 135 uA at 300 mV, ff, 70 C if the ring stalls there
       too.
     - low
     - Open. The row binds only at 600 mV, ff, 70 C.
     - Item coldstart_low_input in ``signoff/pending``.

The review found no fault in the strap's current and en's rise, in the
disabled budget at 600 mV, ff, 70 C (provided the pump holds -0.27 V), in
the start margin at 245 mV, ss, 0 C, or in the gate coupling. It did not
look at CPU time.

6. Review of the start from 0 V
===============================

The plan's fourth version (start from 0 V, hand-over, throttle and stop) was
reviewed against the specification by a review that had no part in it, with
operating points on the kit and the figures of ``make cold``. Its findings
35 to 39 are listed below with the state of the design as built. The
throttle of finding 37 and the stop are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover
   * - 35
     - ng charges from en through about 230 kohm into 1.7 to 2.4 pF, so at
       ss, 0 C the footer carries the pair's current only after about
       0.7 us, and the inverter of pg at vin passes nanoamperes from rest.
     - high
     - Fixed. A 20 pF MIM from vin lifts ng to about 0.91 x vin with the
       step, and the feed's switch is gated from the vout domain (design
       notes, section 4.36).
     - Row ng_enable (``oscstart`` from rest, every corner); ``make cold``.
   * - 36
     - Native start devices inside the pump stages can't meet the start
       from rest and the running rows together.
     - high
     - A separate chain of native diodes beside the pump, never switched
       out (design notes, section 4.37). It starts the macro from 0 V, but
       it loads the tank from rest, and 1.05 V within 600 ns from 0.30 V
       clocks is not met.
     - Rows pump_rest_start and osc_startup_250mV (both open);
       pg_delay_250mV; ``make cold``.
   * - 37
     - An over-voltage trip above 1.60 V never throttles, and the clamp must
       keep its knee.
     - high
     - Not built yet. The clamp keeps its knee.
     - Row iin_300mV_typical (open); rows vout_300mV_2uA and
       vout_600mV_noload.
   * - 38
     - The throttle drains the lvt pair's gate bias.
     - high
     - Not built yet, as the throttle.
     - The throttle bench, when built.
   * - 39
     - Native gates held at vss draw 2 vin / 40 kohm while pg is high.
     - high
     - The native gates keep their bias from vin. ng is not yet taken below
       ground while pg is high (item handover_ng).
     - Row iin_disabled_held (``disabled`` with vout held at 1.5 V,
       5.96 uA at ff_hot, 600 mV).

Earlier findings now have these covers. Findings 16 and 19: ``make cold``
reaches power-good from 0 V at 300 mV at every corner (design notes,
section 4.39), and bench ``recover`` (a load pulse below the falling
threshold, outside CI, ``make recover``) was written but not run. Findings
22 and 32: cell gbfast and row gb_handover (open, 39 to 74 mV low). Finding
27: ng sits near 0 V while pg is high (item handover_ng). Finding 28: not
changed. Finding 30: row cold_start_model, met at every corner, and row
ng_enable.


7. Review of the start chain and the gate-bias feed
===================================================

The start chain beside the pump, the gate-bias fast path and the enable
lift of the cold-start cell changed the plan after its fourth version. They
were reviewed against the specification by a review that had no part in
them, with short hand-written decks on the kit (extracted oscillator and
pump, the other cells schematic). Its findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover
   * - 40
     - With en held low the chain's native diodes hold vout near vin
       (0.290 V at tt, 300 mV, 0.50 V at ff, 70 C, 600 mV), so atest reads
       23 to 124 mV and the tester's wait for a discharged vout (atest under
       5 mV) never ends. The chain carries 0.9 to 10.8 uA from vin to a
       grounded vout with the clocks static.
     - high
     - Not fixed. The tester holds vin at 0 V to discharge vout, and counts
       from the vin step with en released, or a discharge device on vout
       from the vddio domain while test is high and en is low.
     - Item chain_dc_path; ``make testmode``, not run since the chain.
   * - 41
     - Disabled at 600 mV, ff, 70 C with vout left open, the chain lifts
       vout to 0.505 V, the feed raises gb to 0.47 V while pg is low, and
       the input draws 27.1 uA at 6 us (7.99 uA with the feed off, 6.92 uA
       without the chain).
     - high
     - Not fixed. The feed must follow en, and the footer driver must hold
       fg low at that vout (design notes, section 4.40).
     - Row iin_disabled (28.17 uA from the operating point in the
       clean-clone ``signoff run``, open).
   * - 42
     - In the tester's sequence with vin settled, ng charges through the
       strap, the series switch and rng into about 22 pF, and reaches
       0.19 V only after 11.6 us (tt, 300 mV), 22.2 us (ss, 0 C) or not
       within 40 us (ss, 0 C, 250 mV), past the counter's 10.23 us.
     - high
     - Not fixed. Count from a vin step with en already released, as the
       field starts, with finding 40.
     - Item tester_sequence; bench ``tester`` releases en 400 ns after the
       step, while ng is still lifted.
   * - 43
     - A vin step with en held low starts the macro, because the lift puts
       ng at 0.91 x vin whatever en does: 1.57 mA and vout at 0.87 V at
       600 ns (tt, 300 mV), 6.36 mA and vout at 1.64 V (ff, 70 C, 600 mV).
     - medium
     - Not fixed. The datasheet's sequence never steps vin with en low. A
       lift from en would need its own run.
     - Item coldstart_en_held_low; bench ``tester`` (1.37 mA while en is
       held low, tt, 300 mV).
   * - 44
     - After pg falls with vin steady, sg has no pull-up but the native
       hold at vgs = 0, so 40 us later sg is at 0.12 V (tt), 21 mV (ss,
       0 C) or 0.29 V (ff, 70 C), and the native path can't return after a
       brown-out or an en cycle.
     - high
     - A pull-up of sg from vout while pg is low, with the native hold
       unable to conduct back to vin.
     - Bench ``recover`` (``make recover``).
   * - 45
     - The chain raises the input current at tt, 300 mV with vout held at
       1.6 V from 2.237 to 2.474 mA, because its 7 uA go to the clamp and
       the clock swing falls from 0.572 to 0.528 V.
     - medium
     - Not fixed. The throttle holds vout near the load.
     - Row iin_300mV_typical (open), rerun with the chain.
   * - 46
     - The feed costs about half of the margin of pg_delay_250mV at ss,
       0 C, 250 mV (278.3 ns with it, 145.1 ns without), since it draws
       4.1 to 5.1 uA from vout near 0.95 V.
     - major
     - Fixed: 352 kohm into a quarter of the diodes. From the held running
       state pg came at none within 300 ns with the old feed; now at most
       172.6 ns (design notes, section 4.46).
     - Row pg_delay_250mV, bench startup from the held state.
   * - 47
     - Disabled with vout held at 1.5 V at ff, 70 C, the chain returns
       2.57 uA from vout into vin, so the input reads 4.86 uA against
       7.44 uA without the chain, and the node's supply carries the rest.
     - minor
     - None in the circuit. The datasheet gives the draw on the node's
       supply as well.
     - Row iin_disabled_held (met).
   * - 48
     - 250 mV, 70 C, pg high: the series switch at vgs = 0 sags en, fg
       falls, vout drops below threshold.
     - major
     - Switch W 4, sense 80 um (design notes, section 4.47).
     - Rows pg_hold_250mV, pg_stays_250mV.
   * - 49
     - Bench loaded read the footer with gb 30 mV low after its kick;
       settled, 20.0 mV at ff, 70 C.
     - minor
     - Kick about the running level; footer 200 um, driver nfet W 4
       (design notes, section 4.49).
     - Row footer_drop_300mV.

The review found no fault in pg_delay_250mV at ss with low resistance and
capacitance (236.6 ns), in the negative gate at 600 mV, ff, 70 C with en low
(-0.259 V), in the chain's 94 uA into 1.9 V at ff, 0 C with 1.2 V clocks,
which bench ``noload`` already includes, or in the chain's node voltages
against the device ratings. It did not run noload, the starts at 250 and
600 mV, the decay of ng after power-good, mismatch, the extraction of the
new cells or the test-mode logic.
