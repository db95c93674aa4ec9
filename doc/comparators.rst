Comparators
===========

``comp_nin`` (side a, NMOS input) compares ``vosca`` with ``vca`` over 0.519 to 0.701 vdd, and
``comp_pin`` (side b, PMOS input) compares ``voscb`` with ``vcb`` over 0.299 to 0.481 vdd.
These windows hold while the total loop delay stays within T/8 (3.9 ns). The comparators' delay
limits with the latch allow more, which takes ``vca`` lower and ``vcb`` higher. Their
schematics in ``cells/`` are generated finger by finger from the drawn rows by
``python -m lugworm.blocks.comparator``, and both are laid out whole from the primitives by the
block assembler.

**Status: not signed off.** Both cells are DRC and LVS clean and extracted, and both load
the OTAs in the loop bench of the oscillator configurations. Their own rows live in the
working configuration ``signoff/comparators.toml`` (not a CI configuration; it ends SIGNOFF
FAIL while ``comp_pin`` misses), and both stay in ``signoff/pending``. The rows of ``comp_nin``
are run with its threshold over 0.519 to 0.701 vdd (the common-mode row up to 0.75 vdd), and
there it meets its delay, common-mode, recovery, reset and supply rows at every corner. In the
runs of the common-mode case its reset check failed at fs_cold with the threshold at 0.48 vdd,
and under mismatch it misses its rows (Mismatch). ``comp_pin`` misses its delay and recovery
rows, and at fs, 125 C and 1.35 V it rests in the decided state at the low end of its window.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Function
   * - ``inp``
     - threshold (``vca`` or ``vcb``)
   * - ``inm``
     - timing node (``vosca`` or ``voscb``)
   * - ``out``
     - falls when the timing node crosses the threshold (rising in ``comp_nin``, falling in
       ``comp_pin``); high while ``en`` is low
   * - ``en``
     - high to run; low holds ``out`` high, the latch's reset level
   * - ``vdd``, ``vss``
     - supply

Circuits
--------

Each comparator is a five-transistor first stage with a current-mirror load, a
current-source-loaded second stage and CMOS inverters to ``out``: one in ``comp_nin``, two in
``comp_pin``. The bias is the constant-gm reference of the OTAs, inside each cell. While
``en`` is low, MH2 (``comp_nin``) or MH1 (``comp_pin``) turns the second stage off through
``o1``, and MH1 or MH2 holds ``o2`` so that ``out`` is high. The pair tails have L = 2 um,
whose knee lies below that of the plan's L = 1 um tails (see the sizing notes, comparator
input pairs).

``comp_nin`` clamps ``o1`` while it waits. Without the clamp, ``o1`` rests at ``vdd`` and
has to fall about 0.6 V to the second stage's trip after the crossing. MPR and MNR copy MP6
and MN7 at half the current per MP6 finger, so their output ``c`` falls as soon as MP6
would carry less than half of MN7's current, and the follower MF then sinks the pair's
current from ``o1``. ``o1`` rests where MP6 carries half of MN7's current: 56 mV above the
mirror's level on the schematic at tt and 1.5 V (the operating point of
``tests/test_comparator.py``). MPC, a cascode with its gate on ``vss``, keeps MPR's drain and
its gate-drain capacitance to ``o1`` off ``c``. At sf, -40 C and 1.35 V, MF's gate reaches
``vss`` first and ``o1`` rests higher. At ff and fs, 125 C, MP6 and MPR leak; with the
resistors low ``c`` stays high and ``o1`` rises to ``vdd`` as without the clamp, and MN7 is
sized to hold ``o2`` down against MP6's leakage there. With the resistors high the clamp stays
on with MPR at less Vsd than MP6, so MP6 rests nearer MN7's current and ``o2`` nearer the
inverter's trip; two MP8 fingers lift that trip so that ``out`` comes back in time.

MN7 has a row of its own. Beside MNR in the tail row, ``c`` and ``o2`` ran on neighbouring
tracks and coupled by about 9 fF, which held the clamp on while ``o2`` fell and slowed both
edges.

.. list-table:: ``comp_nin``
   :header-rows: 1

   * - Device
     - Size
     - Role
   * - MB1 to MB4, RS, MS1 to MS3
     - as in ``ota_pin``
     - reference and start-up
   * - MN1, MN2
     - nfet 20/0.35 each, 8 fingers, common centroid
     - input pair (``inm``, ``inp``)
   * - MP3, MP4
     - pfet 4/0.35
     - mirror load
   * - MN5
     - nfet 22/2
     - tail
   * - MP6, MN7
     - pfet 4/0.35, nfet 16/2
     - second stage
   * - MPR, MPC, MNR, MF
     - pfet 2/0.35, pfet 1/0.35, nfet 4/2, pfet 2/0.35
     - ``o1`` clamp
   * - MP8, MN8
     - pfet 2/0.35, nfet 0.84/0.35
     - output inverter
   * - MI1, MI2
     - nfet 0.42/0.35, pfet 1/1
     - enable inverter
   * - MH1, MH2
     - nfet 0.42/0.35 on ``o2``, pfet 2/1 on ``o1``
     - reset

.. list-table:: ``comp_pin``
   :header-rows: 1

   * - Device
     - Size
     - Role
   * - MB1, MB2, RS, MS1 to MS3
     - as in ``ota_pin``
     - reference and start-up
   * - MB3, MB4
     - pfet 8/2
     - reference mirror
   * - MP1, MP2
     - pfet 40/0.35 each, 8 fingers, common centroid, n-well on ``vdd``
     - input pair (``inm``, ``inp``)
   * - MN3, MN4
     - nfet 2/0.35
     - mirror load
   * - MP5
     - pfet 88/2
     - tail
   * - MN6, MP7
     - nfet 4/0.35, pfet 24/2
     - second stage
   * - MP8, MN8, MP9, MN9
     - pfet 1/0.35, nfet 0.42/0.35
     - two inverters
   * - MI1, MI2
     - nfet 0.42/0.35, pfet 0.42/1
     - enable inverter
   * - MH1, MH2
     - nfet 0.42/0.35 on ``o1``, pfet 0.42/1 on ``o2``
     - reset

MH2 of ``comp_nin`` holds ``o1`` against the whole tail current when the inputs sit on the
wrong side during reset; at 0.42/1 it lost that fight and the first decision failed.

Bench
-----

``benches/comp.sp`` ramps ``inm`` through ``inp`` at 0.0205 vdd/ns, the slope of the chosen
core at its peak (``python -m lugworm.sizing.choice``), at both ends and the middle of each
window, into 10 fF. It prints the delay from the crossing to ``out`` at vdd/2, the charge
each comparator draws from the timing node from 2 ns before to 6 ns after the crossing less
the steady current, a reset check (inputs on the wrong side while ``en`` is low, then the
first decision), and, with the node held past its threshold for 6 ns and then pulled back,
the recovery (from the node's return through its threshold to ``out`` high again) and the
supply current of both cells over one period. A comparator that never decides, or whose
``out`` is low before the crossing, reads a delay of 27 ns; one that has not decided when its
node turns, or never comes back, reads a recovery past 20 ns. ``tests/test_benches.py`` runs
the bench on ideal comparators behind a 2 ns delay line (2.0 ns read for both figures), and on
an early and a stuck one.

The recovery row holds 10 ns: the other comparator's crossing comes half a period (15.6 ns)
after this one, and this node turns back at most 4.6 ns (the delay rows) plus about 1 ns
(latch and drivers) after it.

Results
-------

From ``signoff run signoff/comparators.toml`` (extracted, capacitance only) and
``signoff sim signoff/comparators.toml comp --schematic --at vdd=1.35,1.5,1.65``, at tt,
ss_cold, ff_hot, fs_cold, sf_cold, fs_hot, sf_hot, ff_hot_rc_high and fs_hot_rc_high and
1.35, 1.5 and 1.65 V.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Schematic, worst
     - Extracted, worst
     - Status
   * - ``comp_delay_nin``
     - 4.6 ns
     - 2.47 ns (fs_hot, 1.35 V)
     - 4.30 ns (ff_hot_rc_high, 1.35 V)
     - met
   * - ``comp_delay_nin_cm``
     - 4.6 ns
     - 2.40 ns (sf_cold, 1.35 V)
     - 4.38 ns (sf_cold, 1.35 V)
     - met
   * - ``comp_delay_pin``
     - 3.6 ns
     - 4.04 ns (ss_cold, 1.35 V); decided before the crossing at fs_hot and
       fs_hot_rc_high, 1.35 V, 0.299 vdd
     - 7.58 ns (ss_cold, 1.35 V); decided before the crossing at fs_hot and fs_hot_rc_high,
       1.35 V, 0.299 vdd
     - missed
   * - ``comp_recovery_nin``
     - 10 ns
     - 4.00 ns (fs_hot_rc_high, 1.65 V)
     - 8.76 ns (ff_hot_rc_high, 1.65 V)
     - met
   * - ``comp_recovery_pin``
     - 10 ns
     - 9.29 ns (sf_cold, 1.35 V)
     - 20.9 ns (ss_cold, 1.35 V: not decided when its node turns); 18.2 to 18.8 ns at tt
     - missed
   * - ``comp_reset``
     - 1
     - 1 everywhere
     - 1 everywhere
     - met
   * - ``comp_supply_current``
     - 50 uA
     - 44.2 uA (tt)
     - 49.0 uA (tt): ``comp_nin`` 31.4, ``comp_pin`` 17.6
     - met

The loop bench (``benches/loop.sp``) loads each OTA with the extracted comparator of its
side, the timing-node input held at the threshold. The least phase margin is 59.44 deg in
``signoff run signoff/vaf_osc.toml`` (ff_hot, 1.65 V), 58.34 deg over the whole matrix of
``signoff run signoff/vaf_osc_full.toml --only spec`` (ff_rc_low, 27 C, 1.65 V) and 61.01 deg
at the crossings (``signoff run signoff/vaf_osc_crossings.toml --only spec``), against 58.58,
57.41 and 60.16 deg with the stand-in pairs. The three runs were made again on the cells of
the results, and gave the same figures: the loop sees only the pair's input, which did not
change. Side b carries the ``comp_pin`` drawn now.

The delay limits are the comparator shares of the drawn pairs from the headroom command (see
the sizing notes). They assume a 10 uA tail; the cells' own tails carry 5.4 to 8.2 uA at -40 C
and 1.35 V over the resistor corners (a scratch operating-point run, not in the repository).

``comp_nin`` leaves 1.0 uA of the current budget. A faster ``comp_pin`` will need more
current than the drawn one, so one of the two must give some back.

Kickback, in the same extracted run, is largest in ``comp_nin`` at the top of its window:
4.07 fC at sf_hot and 1.65 V; ``comp_pin`` gives at most 2.14 fC back (fs_hot, 1.65 V). The
ideal-element deck with 8 fC kicked into each timing node at its crossing moves the period by
-0.141 % and +0.136 % (the ``two_kick`` runs of ``python -m lugworm.sizing.ideal``), against
3.5 % for q over the charging current.

The hand estimate of ``lugworm.sizing.comparator.two_stage_delay`` (pair gm and tail current
onto the ``o1`` capacitance until ``o1`` has left its clamp for the second stage's trip, then
MP6's gm onto the ``o2`` capacitance up to vdd/2) gives 1.77 ns for the ``comp_nin``
schematic at tt and 1.5 V, against 2.14 to 2.17 ns from the bench (the two decks of
``tests/test_comparator.py``); it leaves out the inverter and MP6's Miller capacitance.

Common-mode case
----------------

The design review's comparator case, run on the extracted cells at ss, fs and sf, -40 C
(res and cap high) and 1.35 V, with the thresholds at 0.45 to 0.75 vdd in steps of 0.03 for
``comp_nin`` and at 1 minus those for ``comp_pin``: four runs per corner of
``signoff sim signoff/comparators.toml comp --corner X --at vdd=1.35 --at window_n_low=...``
with all six window parameters set.

.. list-table:: Delay over 0.45 to 0.75 vdd (``comp_pin``: 0.25 to 0.55 vdd), extracted
   :header-rows: 1

   * - Corner
     - ``comp_nin``
     - ``comp_pin``
   * - ss_cold
     - 3.83 to 3.96 ns
     - 7.21 to 7.81 ns (worst at 0.55 vdd)
   * - fs_cold
     - 3.82 to 4.07 ns (worst at 0.45 vdd)
     - 6.95 to 7.78 ns (worst at 0.25 vdd)
   * - sf_cold
     - 4.10 to 4.38 ns (worst at 0.75 vdd)
     - 6.75 to 7.35 ns

``comp_nin`` meets 4.6 ns over the whole range; ``comp_pin`` fails everywhere. In the same runs
the reset check failed at fs_cold with the threshold of ``comp_nin`` at 0.48 vdd, below
0.519 vdd, which the loop reaches at the lowest code when the loop delay exceeds T/8. After
``en`` rose and before its crossing, with its node at 0 V, ``out`` dipped to 1.05 V, under the
check's 0.9 vdd but above vdd/2. The far end of each range is kept as a row,
``comp_delay_nin_cm`` and ``comp_delay_pin_cm``.

Why ``comp_pin`` misses its rows
--------------------------------

Before the clamp, both cells were slow for the same reason: ``o1`` sits on a rail before the
crossing and has to swing about 0.6 V to the second stage's trip (``comp_pin`` schematic,
ss_cold, in a scratch run), while the pair's current grows only with the ramp. In the netlists
extracted before the clamp (``signoff run signoff/comparators.toml`` on the first cells),
``o1`` carried 19 fF (``comp_nin``) and 23 fF (``comp_pin``) of wiring, against 17.8 fF of
devices on ``o1`` of that ``comp_nin`` by the hand sum of ``tests/test_comparator.py``
(22.1 fF with the drawn clamp's MPR and two MF fingers), and ``o2`` and the tail as much
again. Moving the tail row of ``comp_nin`` next to the pair changed the delay at sf_cold by
+0.07 ns, so the floorplan alone is not the lever.

``comp_pin`` has three faults of its own, all in the extracted run of the results:

- Delay: 7.58 ns at ss_cold and 1.35 V against 3.6 ns.
- Recovery: MP7 pulls ``o2`` back up with 6/22 of the tail current, so ``out`` comes back
  18 to 21 ns after the node, against 10 ns.
- At fs, 125 C, 1.35 V and the low end of the window (0.40 V), the pair has no drain
  headroom: its tail sits at 0.64 V, ``d1`` at 0.62 V and ``o1`` at 0.56 V (an operating
  point of the schematic), both halves carry the same current although the inputs are 108 mV
  apart, and ``o1`` rests above MN6's trip, so ``out`` is low before the crossing. The NMOS
  mirror needs more Vgs there than the PMOS pair leaves it.

Within the current budget the two delay rows do not fit together with the circuits tried:
``comp_nin``, whose NMOS pair has the easier headroom, takes 3.8 to 4.4 ns at -40 C and 1.35 V
(common-mode table) on 31.4 uA, and ``comp_pin`` has to reach 3.6 ns on the 18.6 uA left,
with more gm per unit of ``o1`` capacitance than ``comp_nin`` has on about 60 % of its current.
Of the 27.0 uA that ``comp_nin`` draws while it waits (schematic, tt, 1.5 V, node 0.08 vdd below
its threshold, an operating point in a scratch deck), 9.9 uA is the tail, 7.9 uA the mirror's
copy of it that MF carries from ``o1`` to ``vss`` (the price of the clamp), 5.4 uA the second
stage, 1.9 uA the clamp's replica, 1.7 uA the reference and 0.3 uA its start-up.

Scratch cells for ``comp_pin``, drawn by the generator with changed parts, extracted, and run
in the comp bench's delay instances at ss and sf, -40 C and 1.35 V, and at fs, 125 C and 1.65 V
(not in the repository):

.. list-table::
   :header-rows: 1

   * - Change
     - Delay, worst
     - Fault
   * - Current-mirror first stage (output current onto one node) and one inverter
     - 5.8 ns (``comp_nin`` the same way: 5.2 ns)
     - too slow: the output node still swings from a rail
   * - The ``comp_nin`` clamp (replica of MN6 and MP7, NMOS follower), tail 176/2, pair
       80/0.35, wider inverters
     - 3.93 ns
     - share only 3.67 ns (PMOS 80/0.35 at 20 uA); ``c`` is driven by 0.45 uA, so the clamp
       loop settles in more than 10 ns: the reset check fails, and at fs_hot, 1.35 V ``out``
       falls before the crossing
   * - A fixed-bias clamp (MF's gate on two diodes, replicas of MN6 and MF), pair 80/0.35 with
       its n-well on the tail, tail 176/2
     - 3.9 to 4.1 ns
     - share 4.63 ns (sizing notes), but at fs, 125 C, 1.65 V and the low end the pair runs
       out of drain headroom as above and ``out`` falls before the crossing
   * - The same with the NMOS mirror at 12/0.35
     - 4.4 ns
     - no false decision, but 6.3 ns at fs, 125 C, 1.65 V and the low end
   * - The same at a 15 uA tail (share 5.13 ns)
     - 4.8 ns
     - 8.5 ns at fs, 125 C, 1.65 V and the low end

So the PMOS pair needs its n-well on its source to keep the delay share at the top of the
window, and an NMOS load with little Vgs, or a folded load, at the bottom.

Folded first stages, on the schematic only (a scratch deck with the comp bench's delay
instance, not in the repository), with ``comp_nin``'s second stage, clamp and inverter behind
them, the pair at 40/0.35 per device and the tail on PMOS 4/2 units from ``bp``:

.. list-table::
   :header-rows: 1

   * - Change
     - Delay at -40 C
     - Fault
   * - Single-ended fold: ``inp``'s drain into an NMOS sink and an NMOS cascode onto ``o1``,
       a PMOS source against it; n-well on the tail, 5 uA (share 6.03 ns, sizing notes)
     - 3.2 to 3.9 ns
     - at fs and 125 C the pair's tail sits 0.07 V below its gate, so at the low end the fold
       node (0.40 V) meets the tail and ``out`` falls before the crossing
   * - The same with the n-well on ``vdd``
     - 3.6 to 4.4 ns
     - at fs and ff, 125 C, the clamp's MPR works at 0.13 to 0.18 V of Vsd against MP6's
       1 V and carries half as much per finger, so ``o1`` rests where MP6 matches MN7:
       decided before the crossing
   * - Fully differential fold (PMOS mirror on top, as in ``comp_nin``), 3 uA tail, MF at
       L = 1 um
     - 4.3 to 4.6 ns, 3.0 to 3.8 ns at 125 C
     - decides at every case run, but draws 20.5 uA at tt while waiting, against the 17.7 uA
       that ``comp_nin`` then left of the budget
   * - The same with the pair at 80/0.35 per device on a 5 uA tail (share 6.18 ns with the
       n-well on ``vdd``, sizing notes), MF back at 1/0.35
     - 3.3 to 3.5 ns, 1.6 to 2.0 ns at 125 C
     - draws 25.5 uA at tt while waiting; with MN7 below 8 units it decides early at 125 C

Extraction multiplied the schematic delay of the first drawn cells by 1.7 (``comp_nin``) and
1.9 (``comp_pin``) at ss_cold and 1.35 V (design review), so none of these would keep within
its share on the extracted cell with room to spare, and the ones that decide everywhere do not
fit the current budget. None is drawn. The last would fit only if ``comp_nin`` ran at half
its tail (5 of its 10 MN5 units: 3.3 ns instead of 2.43 ns at sf_cold, 0.701 vdd and 1.35 V
on the schematic, a scratch run), which moves ``comp_nin`` close to its own share.

``comp_nin`` revisions on the way to the drawn cell (scratch extractions, sf_cold and ss_cold
at 1.35 V, fs_hot at 1.65 V): the clamp at 0.4 of MN7's current with MN7 at 10/2 gave 4.27
ns, but at fs and 125 C MP6 (4/0.35) leaks 1.9 uA per finger with 0.06 V of Vsg (an
operating point), more than MN7 carried, so ``o2`` rested near 0.9 V and ``out`` came back
16 ns after the node. MP6 at L = 0.5 um cut the leakage but gave 5.1 ns; MP6 at 3/0.35 or
2/0.35 with a stronger MN7 gave 4.8 to 4.9 ns. MN7 at 16/2 with the clamp at half its current
was drawn.

For the recovery at ff and fs, 125 C with the resistors high (``comp_nin`` with one MF
finger, extracted; delay at fs, 125 C, resistors high and 1.35 V, recovery at 1.65 V):

.. list-table::
   :header-rows: 1

   * - Change
     - Delay
     - Recovery, ff and fs
     - Run
   * - None (the cell then drawn)
     - 4.48 ns
     - 12.7 and 12.0 ns
     - scratch deck
   * - MPR at three fingers (MP6 held at a third of MN7)
     - 5.03 ns
     - 9.84 ns worst
     - ``signoff run signoff/comparators.toml`` on that cell, not kept
   * - MN8 at one finger (inverter trip up)
     - 4.93 ns
     - 9.66 and 9.40 ns
     - scratch deck
   * - MP8 at two fingers
     - 4.78 ns
     - 9.79 and 9.39 ns
     - scratch deck
   * - MP8 at three fingers
     - 5.01 ns
     - 8.70 and 8.27 ns
     - scratch deck

Each trades delay at fs, 125 C and 1.35 V for recovery, and none of these meets both rows; a
larger MN7 would need current that the budget does not leave. That extracted cell coupled
``o2`` to ``c`` with 9.0 fF of wiring, which worked as positive feedback on both edges: with
that capacitance moved to ground in a copy of the extracted netlist (scratch deck), the
recovery fell from 12.7 to 10.7 ns (ff) and from 12.0 to 10.7 ns (fs), and the delay at sf,
-40 C, 1.35 V and 0.701 vdd rose from 4.48 to 4.69 ns. Putting MP6 at the far end of the
``psecond`` row cut that coupling only to 7.2 fF, and reordering the rows moved the wiring of
``o2`` by less than 4 fF (Magic extractions of scratch layouts).

The drawn cell came from that one in these steps, each extracted and run at sf, -40 C,
1.35 V (delay at 0.701 and 0.75 vdd) and at ff and fs, 125 C, resistors high, 1.65 V
(recovery), with ``signoff sim signoff/comparators.toml comp --corner X --at vdd=V`` on
scratch copies (not in the repository):

.. list-table::
   :header-rows: 1

   * - Change
     - Delay, 0.701 / 0.75 vdd
     - Recovery, ff / fs
   * - None (MF one finger, MN7 beside MNR, MP8 one finger, MN5 10 units)
     - 4.48 / 4.66 ns
     - 13.05 / 12.0 ns
   * - Hysteresis from ``out`` into the clamp, two PMOS in the enable row
     - 4.97 ns
     - 10.66 ns
   * - The same with two NMOS in the logic row
     - 4.67 / 4.88 ns
     - 11.93 ns
   * - Capacitor of 2 to 4 fF from ``out`` to ``o1`` (netlist edit)
     - slower
     - slower
   * - MN7 in a row of its own, ``psecond`` ordered MPR, MF, MP6, MP8 (``c`` to ``o2``
       1.4 fF, ``o2`` 25 fF instead of 35 fF)
     - 4.70 / 4.88 ns
     - 9.41 ns
   * - That, with the MPC cascode and MF at two fingers
     - 4.36 / 4.54 ns
     - 9.99 / 10.08 ns
   * - A: that, with MP8 at two fingers
     - 4.41 / 4.60 ns
     - 8.76 / 8.52 ns
   * - A with MF at three fingers
     - 4.34 / 4.52 ns
     - 10.12 / 10.93 ns
   * - A with MN7 at ten units
     - 4.61 / 4.85 ns
     - 7.19 / 6.82 ns
   * - A with MN5 at 11 units (drawn)
     - 4.21 / 4.38 ns
     - 8.52 ns (fs)
   * - A with MN5 at 12 units
     - 4.13 / 4.30 ns
     - 8.41 ns (fs); 50.3 uA at tt, over the budget
   * - A with MN7 at four units and MNR at one
     - 3.81 / 3.88 ns
     - 20.4 ns: decided before the crossing

Each hysteresis loop routed ``c`` across the cell, and its wiring cost more than the loop gave.

Mismatch
--------

``signoff sim signoff/comparators.toml comp --corner tt --samples 30`` (extracted, tt, 1.5 V,
30 samples with fixed seeds):

.. list-table::
   :header-rows: 1

   * - Figure
     - Nominal
     - Over 30 samples
     - Sigma
   * - ``delay_nin_ns``
     - 3.49 to 3.54 ns
     - 2.80 to 4.31 ns
     - 0.26 ns
   * - ``delay_pin_ns``
     - 5.43 to 5.54 ns
     - 4.65 to 6.39 ns
     - 0.37 ns
   * - ``recover_nin_ns``
     - 6.02 ns
     - 4.72 to 8.19 ns
     - 0.84 ns
   * - ``idd_ua``
     - 49.0 uA
     - 42.1 to 55.0 uA
     - 3.19 uA

The spread is the comparator's input offset over the ramp's slope (0.26 ns is about 8 mV).
Every sample of ``comp_nin`` meets its delay and recovery rows at tt, but the supply current
of both cells passes 50 uA in some samples.

At the corners where ``comp_nin``'s rows are tightest, with the same 30 seeds
(``signoff sim signoff/comparators.toml comp --corner X --at vdd=V --samples 30``):

.. list-table::
   :header-rows: 1

   * - Corner
     - Figure
     - Nominal
     - Over 30 samples
     - Past the row
   * - sf_cold, 1.35 V
     - ``delay_nin_ns``
     - 4.13 to 4.21 ns
     - 3.52 to 5.42 ns (sigma 0.32 ns)
     - 7 samples over 4.6 ns
   * - ff_hot_rc_high, 1.65 V
     - ``recover_nin_ns``
     - 8.76 ns
     - 7.05 to 11.81 ns (sigma 1.34 ns)
     - 5 samples over 10 ns

So the delay, recovery and supply rows hold the nominal cells only, and do not hold under
mismatch. No row runs samples yet.
