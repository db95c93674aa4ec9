Layout notes
============

The primitives are drawn with laygo2's objects and our own geometry. A MOS row is a
``UserDefinedTemplate`` (``nmos_lvt`` or ``pmos_lvt`` in ``lugworm/tech/templates.py``) that
draws one continuous diffusion with a given finger width, gate length and finger count, plus
one dummy gate at each end. Every diffusion region has a licon column, an li1 strip and a
met1 strip, and every gate has a poly contact above the diffusion with an li1 pad and a met1
pad. The row is placed on a placement grid whose pitch is the gate pitch (L + 0.34 um), and
routed on a met1/met2 routing grid whose columns sit on the gate and diffusion centres and
whose rows are the met2 tracks. The ``ptap`` and ``ntap`` templates are contacted strips, and a
guard ring is four of them. No kit cell or PCell is read or copied.

Matched row
-----------

The pair and the mirror share one generator (``lugworm/primitives/row.py``). A unit is two
fingers around its own source, with a drain on each side. No finger shares its source region
with another unit or a dummy, so every finger of every member sees the same source contacts
and the same current through them. Units of one member side by side share a drain, and units
of different members are parted by one off gate (a separator, gate on ``bulk`` in the pair and
on ``src`` in the mirror). The dummy at each row end is shorted on the drain of the unit beside
it. The smallest pair reads, gate by gate::

    bulk ina ina bulk inb inb inb inb bulk ina ina bulk inb inb bulk ina ina ina ina bulk inb inb bulk

Its unit order ABBABAAB gives each member one row end and reads the same from the right with
A and B exchanged, with the separators counted in the centroids. Such orders exist for a
multiple of four units per member, and the generator takes the one with the fewest separators.
The mirror keeps its diode in the middle (ODO, ODDO, OODOO).

Diffusion nets go down on met1 to met2 tracks below the row and gate nets up to met2 tracks
above it. The pair's two output tracks and two input tracks change places at the row's centre,
so each member's stubs cross the other member's track on one half of the row. The output that
meets the centre from the left crosses on a met3 bridge, and the other output carries a met3
tab half the bridge's length on its own track. A tab as long as the bridge gave the other
output twice the bridge's capacitance, because it lies over the first output's track
(``signoff sim signoff/primitives.toml pair --corner tt``, 2.8 % the other way). With the
half tab the largest wiring difference of the six pairs is 1.1 % (primitive cells, Systematic
errors). A
net that has a track both below and above the row (``in`` and ``src`` of the mirror) is strapped
on met1 at both ends of the row. Dummies and separators take their gate from the ``bulk`` or
``src`` track, which ends on the guard ring (``bulk``) or on the straps (``src``).

.. list-table:: Row geometry
   :header-rows: 1

   * - Item
     - Value
   * - Diffusion region between gates and at the row ends
     - 0.34 um
   * - Gate contact above the diffusion
     - 0.25 um from diffusion to licon
   * - met1 stubs
     - 0.26 um wide
   * - met2 tracks
     - 0.30 um wide on a 0.60 um pitch
   * - Guard ring
     - 0.34 um tap with licon, li1 and met1 all round

The PMOS cells sit in one n-well that extends 0.18 um past the N-tap ring. The NMOS cells
have a P-tap ring and no well.

Guard rings
-----------

A ring is four contacted tap strips, P-tap (``ptap``) or N-tap in an n-well (``ntap``), of any
size on the 5 nm grid down to 1.36 um. The ring cells ``ring_p_*`` and ``ring_n_*`` hold one
witness transistor (W = 1 um, L = 0.35 um) whose body is the ring, because LVS refuses a cell
without a device. Its gate, drain and source are the ports ``g``, ``d`` and ``s``.

Resistor arrays
---------------

A ``res_high_po`` or ``res_xhigh_po`` unit is a vertical poly body with contact heads at both
ends. Magic recognises the body from ``poly.res`` (66/13) with ``rpm`` (86/20) or ``urpm``
(79/20), ``psdm`` and ``npc``, and takes the body length between the inner edges of the
contact slots. The shortest unit is 0.51 um, because Magic reads the body 0.16 um shorter
than drawn and wants 0.35 um. Units sit 0.48 um apart with one dummy at each row end, whose
heads go to the ring. Every unit end has its own met2 track back to a strap column on the
left, and the two ends of a series link are joined there, so every branch of a
common-centroid row has the same wiring length and via count.

Capacitor arrays
----------------

A ``mim_unit`` is a ``capm`` square of 2 to 30 um over a shared ``met3`` bottom plate, with
via3 columns to a ``met4`` trunk. Each column of the array belongs to one group, and the
active rows repeat the same column string (for example ``ABBA``), surrounded by a ring of
dummy units tied to the bottom plate. A-trunks leave upward and B-trunks downward to their
bars. Only two groups interleaved by column are offered, because crossing top-plate wires
on met4 would be needed for a checkerboard. The CDAC will need a second routing scheme.

Blocks
------

A block places the primitives' designs at given offsets (``lugworm/blocks/assemble.py``)
and routes every net of two or more ports in one channel, with a met4 track per net and a
met3 spine from each port at its own x, at least 0.8 um from any other spine and clear of
the child's own met3 (the pairs' bridges). Children keep
0.38 um between their boxes, 1.27 um between two n-wells and 1.2 um from a MiM array.
Internal nets are named by a text on their track, so that the structure check can read the
children's groups, which move with them. ``demo_ota5`` (a five-transistor OTA from a pair
and two mirrors) shows the flow. The router is greedy and does not balance the spine lengths
of matched nets.

Ports
-----

Every port is labelled in the top cell on the metal of its own track (met2, met4 for the
capacitor top plates, met3 for their bottom plate), and ``bulk`` on the ring's met1.

.. list-table::
   :header-rows: 1

   * - Cell
     - Ports
   * - pair
     - ``ina inb outa outb tail bulk``
   * - mirror
     - ``in out src bulk``
   * - ring
     - ``g d s bulk``
   * - resistor array
     - ``a1 a2 b1 b2 ... bulk`` (the two ends of each resistor)
   * - capacitor array
     - ``ta tb bot bulk``

Export
------

laygo2 writes GDS through gdspy, which is published only as source and is no longer
maintained. We flatten laygo2's database ourselves (``lugworm/export.py``) and write the GDS
through ``klayout.db``, with shapes merged per layer.

Fallbacks
---------

No part has needed to fall back to ``klayout.db`` drawing or Magic Tcl so far.
