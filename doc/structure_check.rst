Structure check
===============

RC extraction cannot see a missing guard ring or dummy, and the kit has no gradient model,
so a pair drawn AABB simulates exactly like ABBA. A cell without MOS is extracted without
resistance, so an extra length of ``li1`` in one branch of a resistor array is not seen either.
The structure check reads each GDS with ``klayout.db`` together with the description of its
matched groups that the generator writes beside it, and fails when the drawing and the
description disagree or when a group is not matched by construction::

    python -m lugworm.checks.structure [--gds-folder build/gds] [-v] [CELL.groups.json ...]

With no description named, every ``*.groups.json`` in the GDS folder is checked. Without
``--gds-folder`` the GDS is looked for beside its description. Each problem is printed as
``CELL/GROUP: message`` (or ``CELL: message`` for a file that cannot be read), and the last line
is ``structure: N groups, K problems``. The exit status is 0 only when K is 0, and a missing or
unreadable GDS or description counts as a problem. ``-v`` also prints the unit rows, the
centroid distances and the branch resistances of every group.

Description
-----------

The description (``lugworm/groups.py``) holds one entry per matched group. Coordinates are in nm.

.. list-table::
   :header-rows: 1

   * - Field
     - Meaning
   * - ``kind``
     - ``mos``, ``res`` or ``cap``
   * - ``ring``
     - ``ptap`` or ``ntap``
   * - ``members``
     - unit letter to the net that identifies it: the drain of a MOS unit, the end net where a
       resistor branch starts, the top plate of a capacitor
   * - ``rows``
     - one string per row, bottom row first, one letter per gate, body or plate from left to
       right, ``-`` for a dummy
   * - ``dummies``
     - nets that dummy gates, bodies or plates are tied to
   * - ``region``
     - ``[x0, y0, x1, y1]`` holding every unit and dummy
   * - ``fingers``
     - gates, bodies or plates that make one unit (1 when left out)

An unknown kind or ring, a missing field, a region that is not four whole numbers or that
reaches outside the cell, and a ``fingers`` that is not a whole number of at least 1 fail the
group.

Nets
----

Nets are found with KLayout's ``LayoutToNetlist`` on the layers of the kit's layer table,
without device extraction. Diffusion less poly (the source and drain regions), tap and poly
less ``poly.res`` connect through ``licon1`` to ``li1``, and from there ``mcon``, ``via`` to
``via4`` reach ``met5``. A ``via3`` on ``capm`` joins the top plate to ``met4``. Nets take
their names from the texts on ``li1.label`` to ``met5.label``.

Checks
------

Ring
   A closed ring of ``tap`` (65/44) must have a hole that holds the whole region. A ``ptap``
   ring is tap under ``psdm`` and outside ``nwell``, and an ``ntap`` ring is tap under ``nsdm``
   inside ``nwell``. A ring with a gap of any width, or one that changes type part of the way
   round, fails.

Units
   MOS units are gates (``poly`` over ``diff``) in the region. A gate belongs to member X when
   the diffusion on either side of it is on X's net, whatever its own gate net, so a dummy must
   lie between diffusions that are on no member net and have its gate on a dummy net. Rows
   must run along x. Resistor units are bodies, poly under ``poly.res`` (66/13), with ``rpm``
   (86/20) for ``res_high_po`` or ``urpm`` (79/20) for ``res_xhigh_po``. A branch starts at
   its member's labelled net and takes in every body on it and on the unlabelled nets beyond,
   up to the labelled net where it ends. A body that no branch reaches is a dummy when one of
   its heads is on a dummy net. Capacitor units are ``capm`` (89/44) plates, named by the net
   of their top plate.

Order and dummies
   The letters read along each row must equal the description's rows, and every row must
   begin and end with a dummy. A unit that belongs to no member and no dummy net is read as
   ``?`` and fails.

Centroids
   The area centroids of the members' units must agree within 1 nm in x and in y, taken pair
   by pair, so members one 5 nm grid step apart fail.

Units alike
   Every unit of every member must be drawn like every other unit of the group on the layers
   that set the device: ``diff``, ``poly`` and ``licon1`` for MOS and resistor units (with
   ``poly.res`` for resistors), ``capm`` and ``via3`` for MiM units. A MOS unit is a run of
   ``fingers`` gates of one member (two gates around a shared drain in every cell we build),
   and it is compared from the gate on its left to the gate on its right, over the whole
   height of its poly. A resistor unit is compared over its poly and a MiM unit over its
   plate. The shapes are taken relative to the unit's own lower left corner, and a unit that
   equals another mirrored left to right, top to bottom or both counts as alike. The units
   fall into classes of equal drawing, and each unit outside the largest class (the first in
   reading order on a tie) is named with the layers on which it differs, for example
   ``unit O2 at (7.170, 3.165) um differs from unit O1 on licon1``. Routing (``li1``,
   ``mcon`` and the metals) may differ between units, because a compact block may take the
   drains of A up to ``met1`` and leave those of B on ``li1``. Extraction with capacitance
   only cannot see a missing cut, and the kit has no model for contact resistance mismatch,
   so this is the only check that does.

Branch wiring
   For ``res`` groups, the resistance of each branch is solved from its member label to the
   label where it ends, once with the wiring as drawn and once with every net ideal. The
   difference is the wiring resistance, and its share of the ideal branch resistance may differ
   between branches by at most 0.05 %, half of the array's 0.1 % ratio limit, because the
   ``resarray`` bench sees the bodies but not the wiring. The four extra ``li1`` squares of the
   design review (1.9 % of a unit) are far beyond this.

The wiring of a net is cut into rectangles, each a chain of resistors along its long side
between the points where cuts, labels and neighbouring rectangles meet it. A neighbour that
meets a rectangle on its long side adds half the rectangle's width as a length. A cut larger
than the minimum counts as the number of minimum cuts that fit at the kit's cut spacing. The
body resistance is its squares between the heads times the body's sheet resistance, so the
heads themselves are left out on both sides of the comparison. The values are the typical
ones of the kit's Magic technology file, extract section.

.. list-table::
   :header-rows: 1

   * - Layer
     - Sheet resistance (ohm/sq)
     - Cut
     - Resistance per cut (ohm)
   * - ``li1``
     - 12.8
     - ``licon1`` on poly
     - 152
   * - ``met1``, ``met2``
     - 0.125
     - ``mcon``
     - 9.3
   * - ``met3``, ``met4``
     - 0.047
     - ``via``
     - 4.5
   * - ``met5``
     - 0.029
     - ``via2``, ``via3``
     - 3.41
   * - ``res_high_po`` body
     - 319.8
     - ``via4``
     - 0.38
   * - ``res_xhigh_po`` body
     - 2000
     -
     -

As a check of the method, the synthetic array of the tests has one branch strap replaced by
4 squares of ``li1`` between two ``mcon`` cuts. A hand calculation gives 4 x 12.8 + 2 x 9.3 ohm less
680 nm of the 300 nm wide ``met1`` strap it replaces, 69.52 ohm, and the check reads a
difference of 69.52 ohm between the two layouts.

Tests and faults
----------------

``tests/test_structure.py`` runs the check on a pair and a mirror of each flavour from the
generators and on edited copies of them, and on small resistor and capacitor arrays drawn by
``tests/cases/structure/synthetic.py``. Six planted faults in ``tests/faults/`` must fail it,
each a ``[[fault]]`` entry of ``signoff/primitives.toml``.

.. list-table::
   :header-rows: 1

   * - Patch
     - Change
     - Printed, among others
   * - ``guard_ring_removed.patch``
     - the mirror cells (named ``mirror_*``) lose their guard ring
     - ``mirror_n_r1_l1/mirror_n_r1_l1: no closed ptap ring around the region``
   * - ``dummy_removed.patch``
     - every mirror loses its right dummy
     - ``mirror_n_r2_l0p5/mirror_n_r2_l0p5: row 1 has no dummy at its right end``
   * - ``pair_units_swapped.patch``
     - every pair is drawn AABB, and described so
     - ``pair_n_w4_l0p35/pair_n_w4_l0p35: centroids of A and B lie 2760.0 nm apart in x``
   * - ``li1_jumper.patch``
     - four ``li1`` squares in series with one head of branch A of every resistor array
     - ``resarray_high_2x4_w1p41/resarray_high_2x4_w1p41: branch wiring spread``
   * - ``drain_cut_removed.patch``
     - the right output unit of ``mirror_n_r2_l0p5`` has two drain ``licon1`` cuts instead of three
     - ``mirror_n_r2_l0p5/mirror_n_r2_l0p5: unit O2 at (7.170, 3.165) um differs from unit O1 on licon1``
   * - ``via3_removed.patch``
     - one B plate of ``caparray_1to2_u2`` (row 1, column 3) has two ``via3`` cuts instead of four
     - ``caparray_1to2_u2/caparray_1to2_u2: unit B2 at (12.040, 6.940) um differs from unit B1 on via3``

Limits
------

The check judges the drawing against its description and the rules above, not the electrical
effect of a layout. Units are compared on their device layers only, and dummies are not
compared with units. A ring is not required to be contacted or tied to a net. Gates must be
straight across a horizontal row of diffusion. A resistor branch runs between labelled nets,
so an internal node that carries a label ends the branch there. The resistances are those of
the typical corner, and current spreading in wide pads is only approximated by the
rectangles, which is enough to compare branches drawn alike.
