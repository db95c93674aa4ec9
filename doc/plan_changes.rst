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
