Comparators
===========

``comp_nin`` (side a, NMOS input) compares ``vosca`` with ``vca`` over 0.519 to 0.701 vdd, and
``comp_pin`` (side b, PMOS input) compares ``voscb`` with ``vcb`` over 0.299 to 0.481 vdd.
Their schematics in ``cells/`` hold device lines written out finger by finger from
``lugworm/blocks/comparator.py``, and both are laid out whole from the primitives by the block
assembler.

**Status: not signed off.** Both cells are DRC and LVS clean and extracted, but both miss
their delay rows on the extracted layout, and ``comp_pin`` already misses on the schematic.
The cells stay in ``signoff/pending`` and out of the oscillator configurations, so the loop
bench still loads the OTAs with the stand-in pairs. Their rows live in the working
configuration ``signoff/comparators.toml``, which is not a CI configuration and ends
SIGNOFF FAIL.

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

Sizes are W/L in um, summed over the fingers.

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
     - nfet 20/2
     - tail
   * - MP6, MN7
     - pfet 4/0.35, nfet 10/2
     - second stage
   * - MP8, MN8
     - pfet 1/0.35, nfet 0.42/0.35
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
first decision) and the supply current of both cells over one period.

Results
-------

From ``signoff run signoff/comparators.toml`` (extracted, capacitance only) and
``signoff sim signoff/comparators.toml comp --schematic``, at tt, ss_cold, ff_hot, fs_cold
and sf_cold and 1.35, 1.5 and 1.65 V.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Schematic, worst
     - Extracted, worst
     - Status
   * - ``comp_delay_nin``
     - 4.6 ns
     - 3.29 ns (ss_cold, 1.35 V)
     - 6.01 ns (sf_cold, 1.35 V); 4.87 ns at tt, 1.35 V
     - missed
   * - ``comp_delay_pin``
     - 3.6 ns
     - 4.04 ns (ss_cold, 1.35 V)
     - 7.58 ns (ss_cold, 1.35 V); 4.47 ns at best (ff_hot, 1.65 V)
     - missed
   * - ``comp_reset``
     - 1
     - 1 everywhere
     - 1 everywhere
     - met
   * - ``comp_supply_current``
     - 50 uA
     - 27.5 uA (tt)
     - 24.7 uA (tt)
     - met

The delay limits are the comparator shares of the drawn pairs from the headroom command (see
the sizing notes). They assume a 10 uA tail; the cells' own tails carry 5.4 to 8.2 uA at -40 C
and 1.35 V over the resistor corners (a scratch operating-point run, not in the repository),
which would widen the shares a little, but not enough to close either row.

Kickback, in the same extracted run, is largest in ``comp_nin`` at the top of its window: 5.1
fC at tt and 1.65 V, 4.5 fC at ss_cold and 1.65 V; ``comp_pin`` draws at most 1.2 fC. The
ideal-element deck with 8 fC kicked into each timing node at its crossing moves the period by
-0.141 % and +0.136 % (the ``two_kick`` runs of ``python -m lugworm.sizing.ideal``), against
3.5 % for q over the charging current.

The hand estimate of ``lugworm.sizing.comparator.ramp_delay`` (gm, ``o1`` capacitance,
swing to the second stage's trip, tail current) gives 1.95 ns for the ``comp_nin``
schematic at tt and 1.5 V against 2.63 ns from the bench (``tests/test_comparator.py``).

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
     - 5.50 to 5.75 ns
     - 7.21 to 7.81 ns (worst at 0.55 vdd)
   * - fs_cold
     - 4.74 to 4.87 ns
     - 6.95 to 7.78 ns (worst at 0.25 vdd)
   * - sf_cold
     - 5.78 to 6.21 ns (worst at 0.75 vdd)
     - 6.75 to 7.35 ns

The delay stays within 0.6 ns over the whole range, so neither tail runs out of headroom
inside it, but every point misses its row; the first to fail is the whole range. The worst
``comp_nin`` corner is sf, where its PMOS second stage is slow, not ss.

Why the rows are missed
-----------------------

The first stage sets the delay: ``o1`` sits on a rail before the crossing and has to swing
about 0.6 V to the second stage's trip (``comp_pin`` schematic, ss_cold, in a scratch run),
while the pair's current grows only with the ramp. In the netlists extracted by ``signoff run
signoff/comparators.toml``, ``o1`` carries 19 fF (``comp_nin``) and 23 fF (``comp_pin``) of
wiring, against 17.8 fF of devices on ``o1`` of ``comp_nin`` by the hand calculation in
``tests/test_comparator.py``, and ``o2`` and the tail as much again. Of the wiring on ``o1``, 8
and 10 fF couple to the tail and ``d1``. Moving the tail row of ``comp_nin`` below the channel,
next to the pair, changed ``o1`` by -0.5 fF and ``o2`` by +1.8 fF, and the delay at sf_cold by
+0.07 ns, so the floorplan alone is not the lever. Scratch copies of the ``comp_pin`` schematic
at ss_cold and 1.35 V, with the extracted capacitances added as lumped capacitors, gave these
levers (not in the repository):

.. list-table::
   :header-rows: 1

   * - Change
     - Delay, worst of the window
   * - none (schematic plus extracted wiring)
     - 7.6 ns
   * - ``o1`` wiring cut to 5 fF, the rest about halved
     - 4.9 ns
   * - that, and the tail doubled to 176/2
     - 3.5 ns
   * - extracted wiring, tail doubled
     - 5.0 ns
   * - extracted wiring, tail doubled, ``o1`` held near the second stage's trip (0.45 to
       0.59 V at -40 C) by an NMOS follower whose gate comes from a replica of MN6 (four
       devices)
     - 3.5 ns (3.4 ns at sf, 3.3 ns at fs, -40 C)
   * - that, with the pair at 80/0.35 to keep its headroom
     - 3.9 ns, and at fs, 125 C and 1.65 V ``o2`` rests at 0.88 V, next to a false decision
   * - ``o1`` as a diode, current comparison in the second stage
     - 10 ns

The same follower in ``comp_nin`` (a PMOS, with a replica of MP6), added to a copy of the
extracted netlist, gave 4.2 ns at sf_cold and 1.35 V, but at fs, 125 C and 1.65 V ``o1``
then rested at MP6's trip and ``out`` fell before the crossing. There MP6 (4/0.35) already
pulls ``o2`` to 0.15 V at 0.09 V of Vsg in the cell as drawn, so the follower has no room;
holding it far enough from the trip there gave 4.5 to 4.6 ns at sf_cold.

So a compact layout of ``o1``, ``o2`` and the inverters is needed in both cells, and
``comp_pin`` needs more current besides. Twice the current keeps the 3.65 ns share only with
the pair at 80/0.35 (see the sizing notes), which in turn slows the cell. Once the follower
holds ``o1``, ``o2`` falls 2.6 ns after the crossing and the two minimum inverters take
another 1.0 ns into their extracted wiring.
None of this is in the cells yet.

Not run
-------

- The loop bench with the extracted comparator inputs, and the phase-margin rows of the three
  oscillator configurations with them.
- Mismatch of the comparators.
