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
which is about 0.2 % of the period each. The edge of ``sd1`` at both switch gates is
therefore sharp (10 to 90 % in under 100 ps at ss, -40 C and 1.35 V with the extracted
load), because the on-time error is the edge time times the change of the switching
threshold as a share of the supply.
