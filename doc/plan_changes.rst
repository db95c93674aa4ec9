Changes to the plan
===================

The plan that the project started from is kept unchanged beside the specification. The
changes below replace the parts they name. Each went through a fault hunt of its own before it
was taken up, and what that found is in the design review table.

Switching order
---------------

This replaces the last two sentences of the first paragraph on the oscillator ("A
cross-coupled NAND latch ... on a rising edge") and adds a line to the drift budget.

The timing of both sides is set by the two discharge switches alone. S1a (NMOS, pulls
``mida`` to ``vss``) and S1b (the PMOS T-switch that pulls ``midb`` to ``vdd``) are driven
from one node, ``sd1``, which the latch drives through one buffer chain. S1a conducts while
``sd1`` is high and S1b while it is low, so one switch turns on on the same edge that turns
the other off.

The charge switches only have to cover the time in which their S1 is off. S2a (PMOS) is on
while either ``ssc`` before the buffer chain or ``sd1`` is low, so it turns on before S1a
turns off and turns off after S1a turns on. S2b (NMOS) is the mirror image, on while either
is high. While S2 and S1 of one side overlap, the series current through R2 flows to the
rail and the node between R1 and R2 stays at the rail that S1 holds, so the overlap does not
reach the timing node. A gap, in which both switches of one side are off, leaves that node
floating and must not occur at any corner.

In an ideal-element deck (``benches/ideal/overlap.sp``, n = 6, alpha = 0.25, (R1+R2)C =
13.9 ns) the old order moved the period by 6.4 times the overlap, 2.05 % for 0.1 ns. With
the new order, 0.3 ns of S2 overlap moved it by 0.001 %. What remains is the on-time error
of each S1, its turn-off delay minus its turn-on delay from ``sd1``, which moves the period
by about 3.2 times that error per switch, and a gap between S2 turning off and S1 turning on,
about 0.8 % per ns.

The drift budget gains one line within its margin. The on-time error of S1a and of S1b may
change by at most 20 ps each over -40 to 125 C at 1.5 V, and the same over 1.35 to 1.65 V,
which is about 0.2 % of the period each. With real switches that error is set mostly by the
channel charge that S1 injects into the node between R1 and R2 when it turns off, not by the
edge of ``sd1``. A first run with a 24/0.35 NMOS for S1a and a 56/0.35 T-switch for S1b, and
ideal elements elsewhere, gave on-time errors of 0.44 to 0.49 ns and 0.79 to 1.04 ns over
-40 to 125 C at tt and 1.5 V, so a change of 58 and 248 ps, and a frequency span of 2.07 %
from the switches alone. The limit therefore stands, and it is held by a device-level
on-time bench of each S1 with its extracted node capacitance and its real T-switch, over
temperature, supply and process. The levers are the width and length of S1 against its
resistance, the shunt device of the T-switch, a deliberate capacitance on the node between
R1 and R2, and the impedance of R1 and R2. The sizing solver takes the on-time error into
account when it centres the period, because the same run moved the period by 17 %.

Reference source and decoupling
-------------------------------

This adds to the trim section of the plan, after "each reference node gets a MiM decoupling
capacitor".

The OTA input ``inp`` sees its reference through the string tap and one path of its tree. Each
tree is five levels of transmission gates, an ``nfet_01v8_lvt`` and a ``pfet_01v8_lvt`` of
1/1 um each, the size that the leakage budget of the sizing notes was run with. The string
draws at most 3 uA at 1.65 V, so it is 550 kOhm at the lowest ``res_high_po`` of the kit (low
corner, -40 C) and 802 kOhm at the highest (high corner, 125 C), and a tap in the fine window
adds alpha (1 - alpha) of that. ``python -m lugworm.sizing.budgets source
build/sizing/source`` gives:

.. list-table::
   :header-rows: 1

   * - Reference
     - Tree path
     - String tap
     - Source at ``inp``
   * - ``vrefa``
     - 20.3 to 71.5 kOhm
     - 99.2 to 155.8 kOhm
     - 120 to 227 kOhm
   * - ``vrefb``
     - 79.6 to 329.1 kOhm
     - 99.2 to 155.8 kOhm
     - 179 to 485 kOhm

The largest path of ``vrefb`` conducts through its PMOS alone, at sf, -40 C and 1.35 V with
the tap at 0.736 vdd.

A resistance at ``inp`` costs phase margin, because the pair's gate capacitance couples the
tail, which follows ``inm``, into ``inp``. In the review of the OTAs, 100 kOhm and nothing else
cost the extracted ``ota_nin`` 6.6 deg at ff, 27 C and 1.65 V. Each reference node therefore
carries a ``cap_mim_m3_1`` of 15.8 x 15.8 um (0.5 pF) to the nearer rail, ``vss`` for ``vrefa``
and ``vdd`` for ``vrefb``. Above about 50 kOhm the node is then held at the loop's crossover
and the margin rises with the resistance. Near 20 kOhm, where the pole of the source sits at
the crossover, the margin dips by about 1 deg, and no tree reaches that low.

The loop bench carries this capacitor and probes each window end at the least and at the
largest source of its side: 120 and 230 kOhm for ``vrefa``, 179 and 490 kOhm for ``vrefb``.
With the capacitor the least source is the harder case, because its pole lies nearer the
crossover. The trim cell is built to this capacitor and within these resistances. A tree or
string of lower resistance than the least above, or a smaller capacitor, moves the pole towards
the crossover and needs the sweep below run again. The sweep runs the bench over the source
resistance at the corner of least margin: ``signoff sim signoff/vaf_osc_full.toml loop --corner
ff_rc_low --at vdd=1.65 --at temp=27 --at rsource_a=1,20k,50k,120k,230k --at rsource_b=1``, and
the same for ``rsource_b`` up to 490k. The table reads the loops whose resistance the sweep
sets. It was run with the drawn ``ota_pin`` and with ``ota_nin`` one step before its drawn
second stage (MP6 of 18/1 against 18.6/1). On the drawn cells the bench's own least-source
loops read 60.29 deg for ``ota_nin`` at 179 kOhm, at the same corner (``signoff run
signoff/vaf_osc_full.toml --only spec``).

.. list-table:: Least phase margin at ff_rc_low, 27 C, 1.65 V, extracted, both window ends
   :header-rows: 1

   * - Source resistance
     - ``ota_pin`` (``vrefa``)
     - ``ota_nin`` (``vrefb``)
   * - none
     - 65.25 deg
     - 57.31 deg
   * - 20 kOhm
     - 64.11 deg
     - 56.15 deg
   * - 50 kOhm
     - 65.11 deg
     - 57.75 deg
   * - 120 kOhm
     - 67.12 deg
     - 59.71 deg
   * - 230 kOhm (largest of ``vrefa``)
     - 68.10 deg
     -
   * - 250 kOhm
     -
     - 60.58 deg
   * - 490 kOhm (largest of ``vrefb``)
     -
     - 60.96 deg

The reference nodes need a leakage line of their own. The plan's 3 mV line for switches into
the timing path would allow 2 % of frequency on a reference at 1.35 V, so the off current that
reaches a reference node times the source behind it must stay below 0.3 mV (0.2 % of
frequency) at fs and 125 C. The capacitor sets a time constant of up to 0.28 us on each
reference. If the trim cell gates its string with ``en``, the start-up bench begins with both
reference capacitors discharged, and a trimmed-frequency search that changes the code with
``uic`` restarts them the same way, so it chains its runs with ``.ic`` only.
