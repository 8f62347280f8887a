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
nfet_01v8_lvt at L of 0.15 and 0.5 um and pfet_01v8_lvt at L of 0.35 and
0.5 um, at tt 27 C, ss 0 C and ff 70 C, with |vds| of 0.3 V and 15 mV and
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
hundreds of picofarads on en behind the 300 kohm strap. Off at ff, 70 C the
same device leaks 12 pA/um, so leakage is not what limits it. The footer can't
meet the drop from an input-level gate at any corner.

Gated at 1.0 V, the same device at L = 0.15 um carries 9.6 uA/um at 15 mV
(ss, 0 C), so 0.5 mA needs 52 um. The footer was therefore split (section 3,
finding 1).

2.2 Pump stage
--------------

See section 4 once the stage bench has run.

3. Design failures
==================

3.1 The oscillator can't start from noise at 250 to 300 mV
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

3.2 Footer gated at the input can't carry the pair's current
------------------------------------------------------------

Cause: section 2.1.

Fix: two footers in the pair's p-well. F1, gated by en, serves a cold start at
higher input. F2 is gated by fg, which an en-controlled driver supplied from
vout holds at vout while en is high, so the footer drop is set by a 1 V gate
once vout is up. en low pulls fg to ground, so F2 still cuts the pair off when
disabled. The oscillator cell gained a vout port for the driver.
