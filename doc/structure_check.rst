Structure check
===============

RC extraction cannot see a missing guard ring or dummy, and the kit has no gradient model,
so a pair drawn AABB simulates exactly like ABBA. Magic does extract the wiring of a resistor
array, but the ratio bench sees a branch with extra wiring only as a ratio error at the corners
it runs, so the check also compares the wiring of the branches from the drawing. A guard ring
holds the substrate or well only through its contacts, and a ring without them is still a
closed ring. The structure check reads each GDS with ``klayout.db`` together with the
description of its matched groups that the generator writes beside it, and fails when the
drawing and the description disagree, when a group is not matched by construction or when a
ring is not contacted all round::

    python -m lugworm.checks.structure [--gds-folder build/gds] [-v] [CELL.groups.json ...]

With no description named, every ``*.groups.json`` in the GDS folder is checked. Without
``--gds-folder`` the GDS is looked for beside its description. Each problem is printed as
``CELL/GROUP: message`` (or ``CELL: message`` for a ring or a file that cannot be read), and the
last line is ``structure: N groups, R rings, K problems``. The exit status is 0 only when K is 0,
and a missing or unreadable GDS or description counts as a problem. ``-v`` also prints the unit
rows, the centroid distances, the branch resistances and the top-plate wiring of every group.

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

Ring contacts
   Every tap shape of every described cell must be a closed ring, a rectangle around one
   rectangular hole, whether a group names it or not. The ring cells (``ring_p_*`` and
   ``ring_n_*``), whose descriptions name no group, are checked this way. Each ring is cut
   into four sides, the bottom and top sides running its whole width and the left and right
   sides running between the corners. Along each side, from the end of one corner to the
   start of the other, no stretch longer than 1 um may lack a ``licon1`` cut lying wholly on
   the tap under ``li1``, and none may lack an ``mcon`` on the ring's net under ``met1``. Cuts
   in the corners count for no side, because the generator draws the corner cuts with the
   bottom and top strips and leaves them out of the left and right ones. Over half of 1 um, the
   340 nm strip of an N-tap ring (120 ohm/sq) adds 176 ohm, less than the 185 ohm of one of its
   cuts. A P-tap ring (197 ohm/sq and 585 ohm a cut) has more room, and ``li1`` adds 38 ohm
   in series with the tap cuts. A ring is named by its
   lower left corner, as in the line of the ``ring_contacts_removed`` fault below.

Units
   MOS units are gates (``poly`` over ``diff``) in the region. A gate on a dummy net is a dummy
   or a separator, whatever lies beside it. Any other gate belongs to member X when the
   diffusion on either side of it is on X's net, whatever its own gate net. Rows must run
   along x. Resistor units are bodies, poly under ``poly.res`` (66/13), with ``rpm``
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
   between branches by at most 0.05 %, half of the array's 0.1 % ratio limit. The four extra
   ``li1`` squares of the design review (1.9 % of a unit) are far beyond this.

   The ``resarray`` bench sees the wiring too, because the extracted arrays carry Magic's
   wiring resistors. In ``resarray_high_2x4_w1p41`` at tt and 27 C, branch A reads 4959.79 ohm
   extracted and 4796.48 ohm on the schematic, which puts 163.31 ohm of wiring in the branch,
   and the ratio error of the same run is below 0.00001 % (``signoff sim
   signoff/primitives.toml resarray --corner tt``, with and without ``--schematic``). The
   check's own figure for that branch is 222.14 ohm (``-v``), because it divides a branch
   between bodies and wiring at other points than Magic and the kit's model do. It judges only
   the difference between branches.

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

Top-plate wiring
   For ``cap`` groups, the wiring of each member's top-plate nets outside its plates (the
   ``met4`` trunks and bar, and any ``met3`` or ``met5`` on those nets) is taken as capacitance
   to the nearest conductor of another net below it, or to the substrate, from its area and
   the length of its edges. Its share of the member's plate capacitance may differ between
   members by at most 0.08 %. The bench drives each group with every other port at AC ground,
   so the ratio error it reads follows the difference of these shares. The limit is half of
   the arrays' 0.5 % ratio limit, the other half being left for plate gradients, which the kit
   does not model, divided by 3. That factor is the most by which Magic's extraction
   (``signoff extract``) exceeds the capacitance taken here on the same nets, which was 1.8 to
   3.0 times on the four built arrays. A top-plate net that also runs on ``li1``, ``met1`` or
   ``met2`` fails, and so does a member with no plate on its net, because its wiring cannot be
   taken.

The plates are taken at the low capacitance corner of the kit's MiM model, 1.778 fF/um\ :sup:`2`
and 0.03 fF/um of edge, where the wiring weighs most against them. The wiring values are the
typical ones of the kit's Magic technology file, extract section, as area (aF/um\ :sup:`2`) and
edge (aF/um) capacitance to the conductor below. Magic also adds coupling to neighbouring wires
and to layers above, which the check leaves out.

.. list-table::
   :header-rows: 1

   * - Wire
     - Over ``met4``
     - Over ``met3``
     - Over ``met2``
     - Over ``met1``
     - Over ``li1``
     - Over the substrate
   * - ``met3``
     -
     -
     - 86.19 and 69.85
     - 34.54 and 54.81
     - 20.79 and 46.71
     - 12.37 and 40.99
   * - ``met4``
     -
     - 84.03 and 70.52
     - 20.33 and 46.38
     - 15.03 and 42.56
     - 11.67 and 39.71
     - 8.42 and 36.68
   * - ``met5``
     - 68.33 and 82.82
     - 19.63 and 54.15
     - 11.34 and 45.59
     - 9.48 and 43.19
     - 8.03 and 41.15
     - 6.32 and 38.85

The four built arrays read as follows (``python -m lugworm.checks.structure -v`` on ``build/gds``,
and on a copy built with the ``mim_bar_longer`` patch, which draws the bar of group B one pitch
longer and fails each of them).

.. list-table::
   :header-rows: 1

   * - Array
     - A
     - B
     - Spread
     - Spread with the B bar one pitch longer
   * - ``caparray_1to2_u2``
     - 5.6560 %
     - 5.6469 %
     - 0.0091 %
     - 0.4553 %
   * - ``caparray_1to4_u4``
     - 3.0799 %
     - 3.0661 %
     - 0.0138 %
     - 0.1277 %
   * - ``caparray_2x2_u8``
     - 2.6619 %
     - 2.6375 %
     - 0.0244 %
     - 0.2765 %
   * - ``caparray_2x8_u4``
     - 2.0671 %
     - 2.0429 %
     - 0.0242 %
     - 0.1416 %

As a check of the method, the synthetic array of the tests has the bar of B drawn 1 um longer.
A hand calculation gives 0.4 x 8.42 + 2 x 36.68 aF for 1 um of the 400 nm bar over the
substrate, 76.73 aF, and the check reads the same difference between the two layouts.

Tests and faults
----------------

``tests/test_structure.py`` runs the check on a pair and a mirror of each flavour and two ring
cells from the generators and on edited copies of them, on the four MiM arrays of the library
with one bar a pitch longer, and on small resistor and capacitor arrays and a lone ring drawn
by ``tests/cases/structure/synthetic.py``. Eight planted faults in ``tests/faults/`` must fail
it, each a ``[[fault]]`` entry of ``signoff/primitives.toml``.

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
   * - ``ring_contacts_removed.patch``
     - the left strip of every ring loses all of its ``licon1`` and ``mcon`` cuts
     - ``ring_n_30x20: ntap ring at (0.000, 0.000) um, left side: 19.320 um without licon1 on the tap, over the 1.000 um allowed``
   * - ``mim_bar_longer.patch``
     - the ``met4`` bar of group B of every MiM array is one pitch longer, half a pitch past each end
     - ``caparray_1to2_u2/caparray_1to2_u2: top-plate wiring spread 0.4553% over the 0.08% allowed``

Limits
------

The check judges the drawing against its description and the rules above, not the electrical
effect of a layout. Units are compared on their device layers only, and dummies are not
compared with units. A ring must be contacted along every side but is not required to be tied
to a particular net, and a cell with no tap at all needs no ring unless a group names one. A
tap strip that is not part of a closed ring fails, so a cell that needs one would need a rule
of its own. Gates must be straight across a horizontal row of diffusion. A resistor branch
runs between labelled nets, so an internal node that carries a label ends the branch there.
The resistances are those of the typical corner, and current spreading in wide pads is only
approximated by the rectangles, which is enough to compare branches drawn alike. The top-plate
capacitance leaves out the coupling between neighbouring wires, which the factor of 3 in its
limit allows for.
