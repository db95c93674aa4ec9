Sizing of vaf_osc
=================

The timing core is sized from the period equation of the two-integrator single-edge
oscillator. Each side charges its timing capacitor for half a period through R1 + R2 and
discharges it for the other half through R1, and the integrator holds the mean of the timing
node at alpha vdd. We solve that periodic steady state exactly (``lugworm/sizing/period.py``):
each charge starts where the previous discharge left the capacitor, and Rint loads the node
towards ``vref`` in both phases, because it ends at the integrator's virtual ground. The
thesis's closed form (its equation 19) assumes a full discharge and is kept beside the
solver for comparison, as is the single-integrator form (thesis equations 7 and 9).

Every figure below names the command that printed it. All commands are run from the top of
the repository with the project's virtual environment, and the last two run in ``make check``.

Chosen core
-----------

``python -m lugworm.sizing.choice``

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - T
     - 31.25 ns (32 MHz)
   * - alpha, fine trim window
     - 0.25, 0.236 to 0.264
   * - n = (R1 + R2)/R1
     - 6
   * - C
     - 200 fF
   * - (R1 + R2)C
     - 13.884 ns
   * - R1, R2
     - 11.57 kOhm, 57.85 kOhm
   * - Rint, Cint
     - 500 kOhm, 100 fF
   * - Peak of the timing node
     - 0.658 vdd (0.613 at alpha 0.236, 0.701 at 0.264)
   * - Slope at the peak
     - 0.0205 vdd/ns (30.8 mV/ns at 1.5 V)
   * - dT/T per unit alpha
     - 9.13

Rint is 7.2 times R1 + R2. It lowers the peak from 0.675 vdd, the value without Rint, to
0.658 vdd, but it moves the period by only a few hundredths of a percent because its mean
current is zero. The first-cut values of the plan ((R1 + R2)C = 13.9 ns, sensitivities of
12.3, 8.8 and 8.1 at alpha 0.20, 0.25 and 0.30, the thesis form 8 % off at n = 4) are
reproduced by the tests in ``tests/test_period.py``.

The thesis's closed form against the exact solution (same command):

.. list-table::
   :header-rows: 1

   * - alpha
     - (R1 + R2)C exact
     - with Rint
     - thesis form
     - thesis against exact
   * - 0.20
     - 23.042 ns
     - 23.474 ns
     - 22.195 ns
     - -3.67 %
   * - 0.25
     - 13.897 ns
     - 13.884 ns
     - 13.866 ns
     - -0.22 %
   * - 0.30
     - 9.168 ns
     - 9.043 ns
     - 9.167 ns
     - -0.01 %
   * - 0.25 at n = 4
     - 18.947 ns
     -
     - 17.443 ns
     - -7.94 %

At n = 6 the discharge is nearly complete at the higher alphas, so the closed form is only
far off at low alpha or low n.

Ideal-element benches
---------------------

``python -m lugworm.sizing.ideal build/sizing/ideal`` runs ``benches/ideal/two_integrator.sp``
and ``benches/ideal/single_integrator.sp`` at the points below, four at a time, and fails
when a check is missed. The benches use behavioural switches and comparators, a
single-pole integrator of 50 MHz bandwidth and 80 dB gain clamped to the rails, and the
switching order of the changes to the plan. The period is read from ``wrdata`` output by
``lugworm/sizing/reader.py``, which requires two consecutive 1 us windows to agree within
0.03 % and otherwise reports a 100 % error.

.. list-table::
   :header-rows: 1

   * - Check
     - Figure
     - Limit
   * - Two-integrator bench against the solver, alpha 0.20, 0.25, 0.30
     - +0.20 %, +0.10 %, +0.02 %
     - 1 %
   * - Single-integrator bench against its solver, alpha 0.20, 0.25, 0.30
     - -0.02 %, -0.02 %, -0.02 %
     - 1 %
   * - Two-integrator bench with Rint of 14.4 and 3 times R1 + R2 (1 GHz integrator)
     - -0.008 %, -0.002 %
     - 0.1 %
   * - Comparator delay of 0, 1, 2 and 4 ns, spread of the period
     - 0.012 %
     - 1 %
   * - 8 fC drawn from (returned to) each timing node at its decision, against none
     - +0.136 % (-0.141 %)
     - 1 %
   * - Integrator bandwidth halved and doubled
     - +0.14 %, -0.08 %
     - 0.2 %
   * - Start 50 mV above and below the settled ``vca``, against the start from reset
     - +0.002 %, +0.002 %
     - 0.03 %

With Rint = 3 (R1 + R2) the solver's Rint term is tested in earnest, because Rint alone moves
the period by 0.59 % there.

Settling and ripple
-------------------

The averaging loop settles with a time constant of roughly Rint Cint / 0.27, and every
trimmed-frequency simulation pays for it, so Rint Cint is made as small as the ripple on
``vca`` allows. The bandwidth check above bounds it from one side only: a larger Rint with a
smaller Cint always passes. We therefore also keep Cint at 100 fF or more, well above the
wiring capacitance of its node, and the ripple on ``vca`` under about 75 mV peak to peak.
No figures are given for the other values tried while choosing (400 kOhm with 100 fF, and the
plan's 250 kOhm with 0.5 pF), because the runs that compared them are not kept.

.. list-table:: Same command as the checks above
   :header-rows: 1

   * - Run
     - Within 0.1 % after
     - Ripple on ``vca``
   * - From reset (``en`` rising), alpha 0.25
     - 1.33 us
     - 74 mV
   * - From 50 mV above or below the settled ``vca``
     - 0.74 us, 0.75 us
     - 74 mV
   * - From reset, alpha 0.20 and 0.30
     - 1.64 us, 1.09 us
     - 50 mV, 96 mV

Resistor temperature coefficient
--------------------------------

``python -m lugworm.sizing.tc build/sizing/tc --card-tc``

R1 and R2 are each a series of ``res_xhigh_po`` (negative coefficient) and ``res_high_po``
(positive coefficient), all 1.41 um wide. The code simulates each unit over -40 to 125 C in
1 C steps with the kit's models, takes the share of ``res_xhigh_po`` that minimises the
largest deviation of the sum from its 27 C value, and then simulates the whole composed
string again to confirm the prediction (agreement within 0.1 %, or the command fails).

.. list-table::
   :header-rows: 1

   * - Resistor
     - Units
     - Share of res_xhigh_po
   * - R1, 11.57 kOhm
     - 1 x res_xhigh_po 1.41/1.42 + 2 x res_high_po 1.41/19.27
     - 0.185
   * - R2, 57.85 kOhm
     - 5 x res_xhigh_po 1.41/1.42 + 10 x res_high_po 1.41/19.27
     - 0.185

R2 is five R1 groups in series, so their ratio does not depend on temperature or corner.

.. list-table:: Largest deviation of R1 + R2 over -40 to 125 C
   :header-rows: 1

   * - Corner
     - Unit tables
     - Composed string
     - Best share at that corner
   * - tt
     - 0.837 %
     - 0.837 %
     - 0.831 % at 0.185
   * - res high
     - 1.034 %
     - 1.034 %
     - 0.831 % at 0.176
   * - res low
     - 1.096 %
     - 1.096 %
     - 0.830 % at 0.195

Note that ngspice does not apply ``tc1`` and ``tc2`` to a resistor whose value is an
expression, and the body of ``res_xhigh_po`` is such a resistor. As the kit is simulated,
``res_xhigh_po`` drifts only -30 ppm/K (its contact heads), and the composed string above
drifts 4.57 %. With ``--card-tc`` the code applies the body coefficients of the kit's own
model card (tc1 of about -2470 ppm/K) and sizes with those, which is what the silicon is
expected to do. Sign-off simulates the kit as it is, so the drift row will read about
4.6 % too much drift from the resistors. That row will stand open with a reason starting
with ``tool:`` once it is built, with this command as the check that stands in for it.

The second-order residue exceeds the plan's 1.0 % line at the passive corners by up to
0.1 %, which comes out of the drift margin.

Comparator input pairs
----------------------

``python -m lugworm.sizing.budgets headroom build/sizing/headroom``

The threshold of each comparator lies below the peak of its timing node by the slope times
the whole loop delay. Over the fine trim window and total delays from 0 to T/8 it spans
0.519 to 0.701 vdd (``python -m lugworm.sizing.choice``), so ``vca`` can fall to 0.70 V at
1.35 V, and ``vcb`` lies the same distance below ``vdd``. The command biases one half of each
candidate pair from a forced current and reports what is left for the tail at a threshold,
and the knee of candidate tails (the voltage where a tail's current falls 5 % below its
saturation line). Note that ``benches/budget/headroom.sp`` holds that threshold at 0.525 vdd
(0.709 V), the end of the plan's window, which lies 8 mV above the end of the chosen core's,
so the tail margins below can read up to 8 mV high. The largest delay does not depend on that
threshold, because it is found from the gate voltage that leaves each tail at its knee.

The kit's ``sf`` section holds a fast NMOS and a slow PMOS, and ``fs`` the reverse. At
-40 C an NMOS 20/0.35 at 2.5 uA needs 0.562 V of Vgs at ``fs``, 0.551 V at ``ss`` and 0.497 V
at ``sf``, and the PMOS mirrors this. The slowest corner of an NMOS pair is therefore ``fs`` and of a
PMOS pair ``sf``, and both are worse than ``ss``.

.. list-table:: Largest total loop delay at the lowest alpha, 1.35 V, worst of ss, fs and sf at -40 C
   :header-rows: 1

   * - Pair (per device), tail current, tail
     - Tail margin at 0.709 V
     - Largest delay
     - Comparator share
   * - NMOS 20/0.35, 5 uA, NMOS 20/1
     - +68 mV
     - 7.1 ns
     - 6.1 ns
   * - NMOS 20/0.35, 10 uA, NMOS 20/1
     - +39 mV
     - 5.9 ns
     - 4.9 ns
   * - PMOS 20/0.35, 5 uA, PMOS 40/1
     - +2 mV
     - 4.3 ns
     - 3.3 ns
   * - PMOS 40/0.35, 5 uA, PMOS 40/1
     - +29 mV
     - 5.5 ns
     - 4.5 ns
   * - PMOS 20/0.35, 10 uA, PMOS 40/1
     - -38 mV
     - 2.5 ns
     - 1.5 ns

The comparator share is the largest delay less 1 ns for the latch and drivers. A PMOS pair at
10 uA leaves no L = 1 um tail in saturation at the edge of the window, and at 20/0.35 it keeps
only 2 mV at 5 uA. The PMOS pair of ``comp_pin`` is therefore twice as wide as the NMOS pair
of ``comp_nin``: 40/0.35 per device against 20/0.35.

The drawn comparators use L = 2 um tails, whose knee lies lower than that of the L = 1 um tails
above. The same command prints them in a table of their own. It takes the tail of ``comp_nin``
as 20/2, while the drawn MN5 is 22/2 (11 units), whose knee lies a little lower still, so its
figures are on the safe side:

.. list-table:: Drawn comparators, same conditions
   :header-rows: 1

   * - Comparator
     - Pair, tail current, tail
     - Tail margin at 0.709 V
     - Largest delay
     - Comparator share
   * - ``comp_nin``
     - NMOS 20/0.35, 10 uA, NMOS 20/2
     - +33 mV (fs)
     - 5.62 ns (fs)
     - 4.62 ns
   * - ``comp_pin``
     - PMOS 40/0.35, 10 uA, PMOS 88/2
     - +10 mV (sf)
     - 4.65 ns (sf)
     - 3.65 ns

The comparator shares are the limits of the comparator delay rows (see the comparator notes).

Doubling the current of ``comp_pin`` to speed it up costs headroom unless the pair widens. The
same command, at a 20 uA tail on PMOS 176/2:

.. list-table:: ``comp_pin`` options at 20 uA, same conditions
   :header-rows: 1

   * - Pair (per device)
     - Tail margin at 0.709 V
     - Largest delay
     - Comparator share
   * - PMOS 40/0.35
     - -19 mV (sf)
     - 3.38 ns (sf)
     - 2.38 ns
   * - PMOS 40/0.35, n-well on its source
     - +3 mV (sf)
     - 4.33 ns (sf)
     - 3.33 ns
   * - PMOS 80/0.35
     - +10 mV (sf)
     - 4.67 ns (sf)
     - 3.67 ns
   * - PMOS 80/0.35, n-well on its source
     - +37 mV (sf)
     - 5.63 ns (sf)
     - 4.63 ns

The same at 15 uA on PMOS 132/2:

.. list-table:: ``comp_pin`` options at 15 uA, same conditions
   :header-rows: 1

   * - Pair (per device)
     - Tail margin at 0.709 V
     - Largest delay
     - Comparator share
   * - PMOS 80/0.35
     - +21 mV (sf)
     - 5.17 ns (sf)
     - 4.17 ns
   * - PMOS 80/0.35, n-well on its source
     - +51 mV (sf)
     - 6.13 ns (sf)
     - 5.13 ns

At a lower tail current the same pair keeps more of the budget, on PMOS 60/2 at 5 uA and
88/2 at 10 uA, with the n-well on the source unless named:

.. list-table:: ``comp_pin`` options at 5 and 10 uA, same conditions
   :header-rows: 1

   * - Pair (per device), tail current
     - Tail margin at 0.709 V
     - Largest delay
     - Comparator share
   * - PMOS 40/0.35, 5 uA, n-well on ``vdd``
     - +42 mV (sf)
     - 6.10 ns (sf)
     - 5.10 ns
   * - PMOS 80/0.35, 5 uA, n-well on ``vdd``
     - +67 mV (sf)
     - 7.18 ns (sf)
     - 6.18 ns
   * - PMOS 80/0.35, 5 uA
     - +104 mV (sf)
     - 8.11 ns (sf)
     - 7.11 ns
   * - PMOS 20/0.35, 5 uA
     - +42 mV (sf)
     - 5.83 ns (sf)
     - 4.83 ns
   * - PMOS 40/0.35, 5 uA
     - +74 mV (sf)
     - 7.03 ns (sf)
     - 6.03 ns
   * - PMOS 20/0.35, 10 uA
     - +2 mV (sf)
     - 4.30 ns (sf)
     - 3.30 ns
   * - PMOS 40/0.35, 10 uA
     - +37 mV (sf)
     - 5.62 ns (sf)
     - 4.62 ns

These hold the top of the window only. An n-well on the source lowers the pair's Vsg at the
bottom of the window as well, where at fs and 125 C the pair's drains then meet the NMOS
mirror's Vgs (see the comparator notes).

Switch leakage
--------------

``python -m lugworm.sizing.budgets leakage build/sizing/leakage``

.. list-table:: Off current per um of width at 0.8 V, channel only (nA/um)
   :header-rows: 1

   * - Device
     - tt, 27 C
     - tt, 125 C
     - ff, 125 C
     - fs, 125 C
     - sf, 125 C
   * - pfet_01v8_lvt, L = 0.35
     - 0.51
     - 59.9
     - 296
     - 546
     - 3.5
   * - pfet_01v8_lvt, L = 1
     - 0.003
     - 0.81
     - 4.2
     - 11.7
     - 0.045
   * - nfet_01v8_lvt, L = 0.35
     - 0.0007
     - 0.084
     - 0.150
     - 0.037
     - 0.191

The worst PMOS corner is ``fs`` at 125 C, not ``ff``, and the leakage line of the plan
(off current times the resistance fed, at most 3 mV) is applied there. A plain 28/0.35 PMOS
for S1b puts 15.2 uA into R2b at ``fs`` and 125 C (877 mV), and no plain PMOS of legal width
meets the line at ``ff`` or ``fs``. The T-switch (two PMOS in series, middle node held at
``vss`` by an NMOS) leaves 39 pA through the drain junction of the inner device, 2.3 uV
across R2b, with an assumed single-finger drain. Its outer device still leaks 15 uA into
``vss`` through the holding NMOS at ``fs``, which lifts the middle node by 60 mV with a
1/0.35 holder and must be counted in the supply current at the hot corners.

A 1/1 trim-tree transmission gate that is off puts 2 pA (PMOS half) and -13 pA (NMOS half)
into a reference node at 125 C. The node has no DC path but the selected branch of the tree,
so the current sets an offset of I times that branch's resistance, and 3 mV allows about
220 MOhm.

Reference source
----------------

``python -m lugworm.sizing.budgets source build/sizing/source``

The OTA input sees its reference through a string tap and one path of five such gates, all
on. The command runs the path at both ends of each reference range over the five transistor
corners, -40, 27 and 125 C and 1.35 and 1.65 V, and a ``res_high_po`` unit at the typical,
low and high passive corners, and adds the largest tap of a string held to 3 uA at 1.65 V.
Its table, the range of resistance that each OTA can see, is in the changes to the plan
(Reference source and decoupling), which size the reference node's decoupling capacitor
from it. ``tests/test_budgets.py`` compares the path with five times a run of one gate.

Open points
-----------

* Real S1 devices inject channel charge into the node between R1 and R2 and lengthen the
  period by about 17 % in the fault hunt of the switching-order change (see the design
  review). The solver does not model this yet, so the core above is centred for ideal
  switches, and the whole-schematic step re-centres it.
* The drift row cannot see the resistors' real coefficient in sign-off simulation, as
  described above.
