.. ---------------------------------------------------------------------------
.. design_notes.rst: sizing records and design failures
.. ---------------------------------------------------------------------------

=========================
seskickstart design notes
=========================

1. Device data
==============

Every size in the circuits is read from the gm/ID tables in ``gmid/tables``,
which ``gmid/gmid.py`` generates in ngspice (``make gmid``). The tables cover
nfet_01v8_lvt at L of 0.15, 0.5, 1 and 2 um and pfet_01v8_lvt at L of 0.35,
0.5, 1 and 2 um, at tt 27 C, ss 0 C and ff 70 C, with |vds| of 0.3 V and 15 mV and
forward body bias up to 0.6 V (NMOS) and 0.4 V (PMOS).

The figures that shaped the design are listed below, per um of width.

.. list-table::
   :header-rows: 1

   * - Device and bias
     - tt 27 C
     - ss 0 C
     - ff 70 C
   * - nfet lvt L 0.15, vgs 0.3 V, vbs 0.3 V, vds 0.3 V
     - 8.3 nA, fT 60 MHz
     - 1.0 nA, fT 9 MHz
     - 75 nA, fT 400 MHz
   * - nfet lvt L 0.15, vgs 0.4 V, vbs 0.3 V, vds 0.3 V
     - 72 nA, fT 440 MHz
     - 13 nA, fT 99 MHz
     - 440 nA, fT 2.1 GHz
   * - nfet lvt L 0.5, vgs 0.3 V, vbs 0.3 V, vds 15 mV
     - 6.6 nA
     - 1.6 nA
     -
   * - nfet lvt L 0.15, vgs 1.0 V, vbs 0.3 V, vds 15 mV
     - 9.9 uA
     - 9.6 uA
     -
   * - nfet lvt L 0.15, vgs 0, vds 0.3 V
     -
     -
     - 62 pA
   * - nfet lvt L 0.5, vgs 0, vds 0.3 V
     -
     -
     - 12 pA

Note that the low-Vt NMOS carries about twice as much current per um at
L = 0.5 um as at 0.15 um in deep subthreshold (reverse short-channel effect).
pfet_01v8_lvt has no model below L = 0.35 um.

2. Early characterisations
==========================

2.1 Footer
----------

The footer must pass the pair's current, about 0.5 mA at 300 mV, with at most
20 mV across it (15 mV in the budget). Gated from en at the input level, the
best case is L = 0.5 um at 1.6 nA/um (ss, 0 C, 15 mV, body forward by 0.3 V),
so 0.5 mA needs about 310 mm of width, and 76 mm at tt. Its gate would put
hundreds of picofarads on en behind the strap. Off at ff, 70 C the
same device leaks 12 pA/um, so leakage is not what limits it. The footer can't
meet the drop from an input-level gate at any corner.

Gated at 1.0 V, the same device at L = 0.15 um carries 9.6 uA/um at 15 mV
(ss, 0 C), so 0.5 mA needs 52 um. The footer was therefore split (section 4.2).

2.2 Pump stage
--------------

Bench ``pumpstage`` drives one stage from sine clocks of 2 vdd - 0.03 V peak
to peak (0.47 V at 250 mV, the swing that the whole circuit gives at tt) and
holds its output 0.2 V above its input. The budget at 250 mV, ss, 0 C is
6 uA. The first stage design (gates boosted from the neighbouring stages,
79 fF flying capacitors, 0.40 V clocks) gave 0.33 uA. The stage as built (a
gate boost in every stage, section 4.7) gives 0.31 uA at ss, 0 C and
1.99 uA at tt (runs ``pumpstage`` at ss_cold and tt, vdd 0.25). The budget
can't be met with low-Vt switches at ss, 0 C, where nfet_01v8_lvt gives about
13 nA/um at 0.4 V, and the switch style was chosen for the typical corner.

3. Sizes
========

The main sizes of each block are listed below. The reason for every size
stands beside its device in the netlist.

.. list-table::
   :header-rows: 1

   * - Block
     - Main sizes
     - Set by
   * - osc
     - Pair 300 um / 0.15 um a side, 40 fingers. Coupling MIM 1 pF. Gate
       bias 37 kohm a side from gb, gb from a 0.42 / 20 um diode fed through
       4 Mohm from fg and from en. Footers 200 um (en) and 100 um (fg).
     - About 1 mA peak at 0.6 V of gate; 7.8 mV of footer drop at 0.5 mA with
       a 1.0 V gate at ss, 0 C (gm/ID tables).
   * - pump
     - Six stages. Flying MIM 12 x 12 um (288 fF) a side. nfet 4 um / 0.15
       with boosted gates (two 50 fF boost nodes a stage), pfet 16 um / 0.35
       gated from the opposite flying node. Wells at the stage output.
     - Flying swing 0.51 V from a 0.55 V clock and 0.65 to 0.7 V of nfet
       drive (bench ``pumpstage``, tt, 0.55 V clocks).
   * - clamp
     - Two diode-connected npn_05v5 W 1 L 1 in series.
     - 0.53 uA at 1.40 V and 594 uA at 1.90 V (bench ``clamp``, tt).
   * - pgood
     - pnp_05v5 1:8 core on res_high_po units (r0 3 x 86 um, switched),
       two 5.5 x 5.5 um feed-forward MIM. Preamplifier: nfet lvt pair of
       3 x 4 / 2 um against 2 x 4 / 2 um on 1.9 Mohm res_xhigh_po loads and
       a 1.1 Mohm tail. Decision stage: 1 / 1 um pair at 1 : 2, pfet lvt
       mirror 2 / 2 um, 1.8 Mohm tail. Two inverters to pg, hysteresis switch
       from pg.
     - Threshold 0.936 to 1.051 V (sd at most 11.4 mV) and hysteresis 94
       to 135 mV over 270 seeds, 80.5 ns on the slow ramp at ss_cold,
       70 C, 0.90 uA at ff_hot, 70 C (section 4.14).
   * - lshift
     - Cross-coupled vddio stage with lvt pull-downs of 1 um and a keeper
       that gives the low state while vout is 0 V. 4 x 4 um MIM from pg_t
       to vss.
     - pg_t under 19 mV while vddio comes up with vout at 0 V (bench
       ``modes``, every corner). Delay 1.4 ns rising, 3.6 ns falling (hand
       run, tt, vddio 1.8 V).
   * - testpath
     - Four res_high_po_0p35 units of l = 1507 um (1.5 Mohm, measured
       995 ohm/um at tt), lvt pfet 4 / 1 top switch, lvt pass gate 1 / 0.15,
       1 Mohm pull-down on test.
     - 0.32 uA at 1.95 V, 0.25% ratio error, 0.05 nA off (bench
       ``testpath``, tt).

4. Design failures
==================

4.1 The oscillator can't start from noise at 250 to 300 mV
----------------------------------------------------------

Cause: a cross-coupled pair with a series-loss tank starts when
gm >= R_s C / L, so the pair needs fT >= (R_s / 2 pi L) x (C / Cgg), which is
200 MHz x C / Cgg for 10 nH and 12.6 ohm, whatever the frequency. At its DC
point (gate and body at vin, vgs = vbs = 0.3 V) nfet_01v8_lvt reaches 60 MHz
at tt and 9 MHz at ss, 0 C (section 1). Width does not help, since gm and Cgg
scale together.

Fix: none within this topology and kit at these inputs. The pair is sized for
a large-signal oscillation, which it sustains once started because its gates
then swing to about twice the input. The benches that start near the
operating point start the tank displaced. ``oscstart`` keeps the noise start
from rest and prints what it gives, and row osc_startup_250mV stays open.

4.2 Footer gated at the input can't carry the pair's current
------------------------------------------------------------

Cause: section 2.1.

Fix: two footers in the pair's p-well. F1, gated by en, serves a cold start at
higher input. F2 is gated by fg, which an en-controlled driver supplied from
vout holds at vout while en is high, so the footer drop is set by a 1 V gate
once vout is up. en low pulls fg to ground, so F2 still cuts the pair off when
disabled. The oscillator cell gained a vout port for the driver.

4.3 The oscillator can't sustain at 300 mV with its gates biased at vin
----------------------------------------------------------------------

Cause: with the gates biased from en (at vin) the gate peaks of about 0.5 V
come while the device's own drain is near 0 V, so the pair's large-signal
current stays far below the fundamental that the tank needs. With vout held
at 1.0 V the first oscillator cut died within 5 ns at 300 mV (tt) and
sustained at 400 mV (1.18 mA from vin). From rest it self-started only from
about 0.7 V.

Fix: the gates are biased from a node gb near 0.52 V, set by a long
diode-connected device in the pair's p-well fed from fg through 4 Mohm. With
vout held at 1.0 V the oscillator then runs at 300 mV (tt) with 0.61 V
peak-to-peak clocks, 0.60 mA from vin and 9 mV across the footers (hand run of
osc, spirals and pump; gate bias swept 0.40 to 0.60 V, best pump output near
0.50 to 0.55 V). The cost is that gb needs vout, so there is no cold start
from 0 V (section 4.8).

4.4 Footer driver held the oscillator on after hand-over
--------------------------------------------------------

Cause: the first stage of the footer driver is ratioed against a keeper whose
gate is on fg. While running fg is high, so the keeper is off, and when the
node pulled en low only leakage could raise the stage. Bench ``modes`` showed
the clocks still at 0.59 V peak to peak 70 ns after en fell, with fg at
1.16 V.

Fix: a second long pfet from vout with its gate on en. It passes about 12 nA
with en low and vout at 1.0 V, and a quarter of that with en high. ``modes``
showed fg falling 0.8 us after en and the clocks stopped at 2 us (tt), and
shows 0.25 us with the present netlists.

4.5 Kit p-well to deep n-well diode
-----------------------------------

Cause: sky130_fd_pr__model__parasitic__diode_pw2dn carries no DC current in
ngspice and leaves its nodes singular. It pushed en to 0.57 V with vin at
0.3 V.

Fix: the p-well junction is modelled by its zero-bias capacitance (0.39 pF
for a 30 x 30 um well). It can't forward-bias, since en never rises above
vin.

4.6 Tank kick from the operating point
--------------------------------------

Cause: an initial condition of 0 V on one drain forces 24 mA through a spiral
in the operating point, since the spirals are DC shorts. The released kick
drove the tank to 3.5 V peak to peak and pulled en down.

Fix: the whole-circuit benches start each drain only 10 mV off vin, as noise
would, and the oscillator grows from there.

4.7 Pump current
----------------

Cause: in the first pump the switch gates were taken from the neighbouring
stages' flying nodes. Their 30 to 40 fF of gate load on 79 fF flying
capacitors cut the flying swing to about 0.3 V from a 0.48 V clock, where
nfet_01v8_lvt gives 0.1 to 0.2 uA/um, so the pump gave 0.44 uA at 1.0 V and
0.80 uA at 1.45 V against 3 and 4.3 uA (bench ``pumpchain``, tt). That scheme
also had two stable states near 1.0 V.

Fix: each stage has its own gate boost, two 50 fF MIM boost nodes coupled to
the opposite clock and clamped to the stage output by a cross-coupled 2 um
pair, so the nfet switches see 0.65 to 0.7 V of drive. Flying capacitors grew
to 288 fF so that the flying swing stays at 0.51 V from a 0.55 V clock.
``pumpchain`` gives 5.98 uA at 1.0 V and 5.82 uA at 1.45 V with 0.22 pF of
clock load per side (tt, 0.55 V sine clocks through 50 ohm).

The pfet output switches were later widened to 16 um (section 4.11).

Open: at 600 mV a pfet drain rises 0.45 to 0.56 V above its n-well, over the
0.4 V limit on forward bias (hand run of the 8 um version, vout held at 1.9 V,
91 uA).

4.8 No cold start within the input range
----------------------------------------

Cause: sections 4.1 and 4.3. ``make cold`` runs the whole circuit from
vout = 0 V with the harvester connected, a 1 Mohm load and the tank 10 mV off
balance, for 2 us at tt. At 300 mV the gate bias settles at 0.20 V and at
600 mV at 0.31 V (en sags through the strap, since the p-well forward-biases
the sources), the clocks do not start (below 1 uV peak to peak at 2 us), and
vout stays at 8 and 15 mV. The record is the run ``cold`` at tt, vdd 0.3 and
0.6, of the current netlists. With its gates biased from en through 37 kohm
the first oscillator cut started from noise only from about 0.7 V (run
``oscstart`` at tt, vdd 0.6 to 1.0).

Fix: none yet. A start needs either an output precharged to about 0.9 V or a
gate bias that does not wait for vout. The row cold_start_model belongs to the
model, which is not built yet.

4.9 Clamp over temperature
--------------------------

Cause: two diode-connected npn_05v5 (W 1, L 1) in series draw 0.53 uA at
1.40 V and 594 uA at 1.90 V at tt, 27 C, and 8.6 uA at 1.40 V at ff, 70 C
(bench ``clamp`` at tt and ff_hot), and 6.9 uA at ss, 70 C (hand run),
against a budget of 5 uA. Two junctions give a current
ratio of about 67 between 1.40 V at 70 C and 1.90 V at 0 C, and scaling moves
both ends together. Two small pnp (W 0.68) gave 9.8 uA and 154 uA, two large
pnp 113 uA at 1.40 V, and 1 um2 p+/n-well diodes under 1.4 uA even at 1.90 V.

Fix: open. With 6 uA from the pump the output rows still hold at tt.

4.10 Power-good delay
---------------------

Cause: the detector's comparator moves its output only 50 times its input,
and its input moves 0.25 mV per mV of vout, so on a slow ramp vout must pass
the trip by about 30 mV before the output swings, with 20 fF on a 4.4 uS
stage. Bench ``pgdelay`` gave 269 ns on a 0.2 mV/ns ramp and 280 ns on a
100 mV step (tt, threshold read on a 65 mV/us ramp), against 100 ns. Doubling and tripling the tail current,
smaller inverters and a capacitor across the core's resistor gave 289 to
350 ns, or broke the 1 uA budget or the low state at low vout.

Fix: the core, not the comparator, was the main lag. Run alone on the
0.2 mV/ns ramp, the core's difference voltage reached its static value 396 ns
after vout did, and the bench saw about two thirds of that. A 50 fF MIM from
vout to the core's upper node cancels most of it (an AC sweep at 0.97 V gave a
lag of 227 ns with no capacitor, 57 ns with 16 um2 and 15 ns with 36 um2).
The comparator became a pair with a built-in 3:2 offset that holds pg low
where the core's difference is near 0 (below about 0.45 V of vout), a load
of diode and cross-coupled pfet cells (about 6 mV of input hysteresis), and a
push-pull gain stage. The hysteresis switch in r0 is driven from pg itself,
because an initial condition on pg can't hold a detector whose switch is
driven from an inner node (the operating point fell back to a transient one
and started pg high).

Result (run ``pgdelay`` at tt): 235 ns on the ramp and 127 ns on the step,
measured from a threshold read on a 10 mV/us ramp (section 4.12). Open: both
delays are over the 100 ns budget; iq is 0.91 uA at 0.9 V and
27 C but 1.10 uA at 0 C and 1.44 uA at ff, 0 C (budget 1 uA); the spread of
the threshold over 30 seeds doubled to 22 mV (sd) because the load cells are
small; one seed at 0 C gives 48 mV of hysteresis; at ff, 70 C leakage gives a
false high from 0.2 V.

4.11 Startup at 250 mV
----------------------

Cause: at 250 mV the clocks can't exceed about 2 vin, and the whole circuit
gave 0.48 V peak to peak (tt). The pump then gives about 2.5 uA at 0.97 V
against about 2 uA of loads (1 uA, detector 0.9 uA, gate bias feed 0.12 uA),
so vout rose only 20 mV in 300 ns. A gate bias of 0.49 V gave 0.43 V clocks
and a falling vout. Wider pump switches (nfet 8 um, pfet 16 um) loaded the
clocks and gave no more (run ``startup`` at tt, vdd 0.25, probed by hand).

Fix: open. The gate bias was raised to 0.52 V (the longest lvt diode the kit
models) and the pfet output switches widened to 16 um, which gave the most at
both inputs. Row pg_delay_250mV stays open.

4.12 Thresholds read on a fast ramp
-----------------------------------

Cause: ``pgood``, ``pgdelay`` and the threshold run of ``startup`` first read
the detector's thresholds on ramps of 60 to 65 mV/us. The detector's delay
then adds to the rising threshold and subtracts from the falling one. At tt,
27 C the rising threshold read 1.017 V and the hysteresis 96 mV; on a
10 mV/us ramp they read 1.004 V and 67 mV, and on ramps of 5 and 2.5 mV/us
0.996 and 1.000 V (hand runs of ``pgood``). ``startup`` therefore started
vout about 15 mV less than 50 mV below the threshold, and ``pgdelay``
measured its delay from a crossing that came late, which hid about 90 ns.

Fix: the three benches cross both thresholds at 10 mV/us. ``pgood`` still
starts from 0 V at 65 mV/us below 0.845 V, so a false high still reads as a
low threshold. function_typical went from 112 to 130 ns, the detector delay
from 148 to 235 ns, and the hysteresis at the corners to 52 to 77 mV, so the
hysteresis rows miss at more samples.

4.13 Detector offset against delay
----------------------------------

Cause: every input offset of the detector's comparator reaches the trip point
multiplied by about 2.9, which is (rb + 5 r0) / r2, and it also scales the
switched hysteresis, because the r2 current at the trip is
(VT ln 32 + offset) / r2. The first cut's small load cells (0.5 / 1 um) gave
a threshold spread of 21 mV (sd) and a hysteresis spread of 22 mV (sd) over
30 seeds (``pgood``, tt, 0 C, 30 samples), against 13 mV. Its latch added a
hysteresis of its own that mismatch can reverse, so seeds read from -4 to
89 mV.

A second comparator was tried in hand runs of ``pgood``, ``pgdelay`` and
``pgstart``: r0 entirely switched (three units of 75 um, with 16 units of
140 um in rb and four in ra), the cross-coupled load cut to three cells
against four diode cells (no latch, a gain of about four), a 1.6 Mohm
res_high_po tail in place of the nfet biased from na, a 50 fF MIM from nt to
nx, and a longer output pull-up (0.42 / 1 um). The table below gives its
figures and those of its variants.

.. list-table::
   :header-rows: 1

   * - Variant
     - Threshold
     - Hysteresis
     - iq at 0.9 V
     - Delay, ramp and step
   * - Diode cells 0.5 / 1 um, no cross-coupled cells
     - 0.956 to 1.025 V nominal at the nine points; sd 71 mV (tt, 0 C)
     - 108 to 133 mV nominal; sd 21 mV (tt, 0 C)
     - 0.57 to 0.73 uA at the nine points
     - not run with this tail
   * - Cells 1 / 2 um, three cross-coupled against four
     - sd 17 mV (tt, 27 C)
     - sd 4.8 mV, lowest seed 101 mV (tt, 27 C)
     - 0.57 to 0.59 uA (tt, 27 C)
     - 265 and 229 ns (tt)
   * - Cells 2 / 2 um, three against four
     - sd 13.8 mV (tt, 27 C)
     - sd 4.1 mV, lowest seed 106 mV (tt, 27 C)
     - 0.57 to 0.59 uA (tt, 27 C)
     - 424 and 408 ns (tt)
   * - Cells 1 / 2 um with 4 / 4 um pfet capacitors on both load nodes
     - not run
     - not run
     - not run
     - 528 and 536 ns (tt)

Spreads are over 30 seeds. Every variant with the larger cells also raised
pg on the 1 V/us ramp of ``pgstart`` at 0.85 V (tt) and 0.875 V (ss_cold),
because the diode node of
the weaker side lags the supply and turns its mirror on. Gate capacitors from
both load nodes to vout cured that, and the last variant then gave no pg at
all within the 300 ns of ``startup`` at tt, vdd 0.3, so function_typical
would be lost. A feed-forward MIM from vout to nx of 13 x 13 um brought the
1 / 2 um variant to 119 and 142 ns but moved the ``pgstart`` false high to
0.86 V (tt) and the hysteresis at ff, 0 C to 86 mV.

Other results of these runs hold for the next cut. The switched r0 sets a
hysteresis that tracks VT, 108 to 133 mV over the nine points. The resistor
tail holds iq at 0.9 V between 0.53 and 0.76 uA at every corner, against
1.63 uA for an nfet tail biased from na at ff, 0 C. The false high at ff,
70 C came from the output pull-up, whose 1 / 0.5 um lvt pfet leaks 2.8 nA
with 1 mV of gate drive and beats the pull-down at vout = 0.2 V. At 0.42 /
1 um the threshold at ff, 70 C read 0.954 V. The kit gives
res_high_po a mismatch of 0.3% for a 140 um unit and the pnp 0.2% in
saturation current, both under 1 mV at the trip.

Fix: open. The comparator as built stays in the macro. Offset and delay
both follow the load cells at this current (about 0.15 uA a side), so a
cut that meets both needs either a gain ahead of the load cells or a
faster path that is switched in only near the trip point. Section 4.14
gives the cut that replaced it.

4.14 Detector preamplifier
--------------------------

The comparator of section 4.13 was replaced by a preamplifier with resistor
loads ahead of a small decision stage, so that the offset is set by large
devices and the speed by small ones. The table below gives the trials in
hand runs of ``pgood`` and ``pgdelay`` (tt, 27 C, seeds 1 to 30 where a
spread is given).

.. list-table::
   :header-rows: 1

   * - Variant
     - Threshold sd
     - Delay, ramp and step
     - Cause of the miss
   * - res_high_po loads of 1.6 Mohm, 0.42 / 1 um mirror in the decision
       stage
     - 18.6 mV
     - 79 and 68 ns
     - The mirror's offset reaches the input divided only by the
       preamplifier's gain of about 4. With every decision device at 4 / 4 um
       the spread fell to 7.9 mV and pg never rose in ``pgdelay``.
   * - Loads of 2.6 Mohm, for more gain
     - not run
     - 141 and 105 ns
     - The load's own poly capacitance grows with its length, so the
       preamplifier's time constant grows as R squared.
   * - Mirror 2 / 2 um, loads 1.4 Mohm, tails 1.1 and 1.3 Mohm
     - 10.7 mV
     - 65 and 62 ns
     - 1.02 uA at ff_hot, 70 C (``pgood``, ff_hot, 70 C, signoff sim). The
       hand runs had read 0.88 uA because their decks took the nominal
       resistor parameters at every corner.
   * - The same with the decision tail at 1.8 Mohm and the core 15% longer
     - not run
     - 102 and 83 ns at ss_cold, 70 C
     - Less current in both stages, and the feed-forward capacitors no
       longer matched the longer core.
   * - The same with res_xhigh_po loads and 6 x 6 um feed-forward MIM
     - not run
     - -7 and 46 ns at ff_hot, 0 C
     - Overcompensated: pg rose 1.4 mV before the slow-ramp threshold.

Fix: the loads are res_xhigh_po (2 kohm/sq), which gives 1.9 Mohm in an
eighth of the length and capacitance of res_high_po, and the feed-forward MIM are
5.5 x 5.5 um. The results below are from ``signoff sim`` of ``pgood``,
``pgdelay`` and ``pgstart`` at tt, ss_cold and ff_hot, each at 0, 27 and
70 C, with 30 seeds a point for the spreads.

.. list-table::
   :header-rows: 1

   * - Figure
     - Nominal, nine points
     - 270 seeds
   * - Rising threshold
     - 0.956 V (ff_hot, 70 C) to 1.029 V (ss_cold, 0 C)
     - 0.936 V (ff_hot, 70 C) to 1.051 V (ss_cold, 0 C), sd 9.9 to 11.4 mV
   * - Hysteresis
     - 100.6 mV (tt, 0 C) to 127.4 mV (ss_cold, 70 C)
     - 93.9 mV (ff_hot, 0 C) to 135.1 mV (ss_cold, 70 C), sd 3.0 to 4.8 mV
   * - iq at 0.9 V
     - 0.50 uA (ss_cold, 0 C) to 0.88 uA (ff_hot, 70 C)
     - 0.497 uA (ss_cold, 0 C) to 0.904 uA (ff_hot, 70 C)
   * - Delay, 0.2 mV/ns ramp
     - 40.7 ns (ff_hot, 0 C) to 80.5 ns (ss_cold, 70 C)
     - not run
   * - Delay, 100 mV step
     - 47.5 ns (ff_hot, 0 C) to 78.9 ns (ss_cold, 70 C)
     - not run

``pgstart`` gives no pg below 0.88 V and a start ratio of 1.00 at every
point. ``startup`` at tt, 300 mV gives pg at 95.3 ns and pg_t at
103.0 ns (function_typical). The threshold falls by about 50 mV from 0 to 70 C, because a trip
point near 1.0 V lies below the bandgap voltage, where VBE still dominates.

4.15 Tester output at power-up
------------------------------

Cause: with vout at 0 V, vddio coming up in 1 ns lifted pg_t to 0.51 V
(``modes``, tt, pgt_powerup_v). Hand runs showed na tracking vddio within
7%, so the latch itself was right. Below the nfet threshold the output
inverter conducts in neither device, and pg_t carries only the pfet's drain
junction to its n-well and the gate overlaps to na, all of which rise with
vddio. A weaker pfet (0.42 / 0.5 um), a 2 um pull-down and a larger na
capacitor gave 0.43 to 0.50 V.

Fix: a 4 x 4 um MIM from pg_t to vss. ``modes`` gives pgt_powerup_v of
17.6 mV (tt), 16.5 mV (ss_cold) and 18.8 mV (ff_hot), and pgt_cold of 3.8
to 8.1 mV. The shifter's delay in a hand run (tt, vout 1.0 V, vddio 1.8 V)
went from 0.7 to 1.4 ns rising and from 2.6 to 3.6 ns falling, and 6.7 ns
falling at ss, 0 C. In ``startup`` at 300 mV pg_t follows pg by 7.6 ns at
tt, 17 ns at ss_cold and 4.3 ns at ff_hot, where vout is near the
threshold and pg itself rises slowly.
