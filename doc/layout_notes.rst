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

The pair and the mirror share one generator (``lugworm/primitives/row.py``). The row order
is given per gate, for example ``bulk ina ina inb inb inb inb ina ina bulk`` for the smallest
pair, so the units are ABBA with a dummy at each end. Diffusion nets are taken down on met1
to met2 tracks below the row and gate nets up to met2 tracks above it. Every track of a cell
has the same length, which keeps the wiring of the two halves equal. A net that has a track
both below and above the row (``in`` and ``src`` of the mirror) is strapped on met1 at both
ends of the row. The pair's dummy gates go to ``bulk``, whose track ends on the guard ring at
both sides.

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

Ports
-----

Every port is labelled on the metal of its own track in the top cell (met2), and ``bulk`` on
the ring's met1.

.. list-table::
   :header-rows: 1

   * - Cell
     - Ports
   * - pair
     - ``ina inb outa outb tail bulk``
   * - mirror
     - ``in out src bulk``

Export
------

laygo2 writes GDS through gdspy, which is published only as source and is no longer
maintained. We flatten laygo2's database ourselves (``lugworm/export.py``) and write the GDS
through ``klayout.db``, with shapes merged per layer.

Fallbacks
---------

No part has needed to fall back to ``klayout.db`` drawing or Magic Tcl so far.
