Cell library
============

The library is a set of generators, one Python function for each kind of matched cell. A
generator takes a cell name and a few sizes, places the units from the kit templates on their
grids, routes them, adds the dummies and the guard ring and returns a laygo2 ``Design``. The
design is written to GDS by ``write_gds`` (``lugworm/export.py``), and the description of its
matched groups is written beside it by ``groups.write`` (``lugworm/groups.py``). The structure
check reads both files.

The cells that ``make`` builds and sign-off covers are listed in ``lugworm/cells.py``. A cell of
any other size is made by calling its generator directly. Lengths are given in um, and the layer
numbers are read from the kit, so ``PDK_ROOT`` must point to the folder that holds ``sky130A``.

Installation
------------

``make`` creates ``.venv``, installs the pinned packages of ``requirements.txt`` and then the
package ``lugworm-cells`` itself with ``pip install -e .``. A script in any folder then imports
``lugworm`` when it is run with that interpreter:

.. code-block:: console

   $ cd /tmp
   $ /path/to/lugworm-cells/.venv/bin/python -c "import lugworm; print(lugworm.__file__)"
   /path/to/lugworm-cells/lugworm/__init__.py

The install is editable, so a change to the sources takes effect without a new install.

Generators
----------

Differential pair
~~~~~~~~~~~~~~~~~

``lugworm.primitives.pair.layout(name, flavour, w, l, units)`` draws devices A and B in one row,
in a common-centroid order that leaves one end of the row to each device. A unit is two fingers
of width ``w`` around a source of its own. One unit therefore has W = 2 ``w``, and a device of
8 units with ``w`` = 1 um has W = 16 um. The ports are ``ina``, ``inb``, ``outa``, ``outb``,
``tail`` and ``bulk``.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Unit
     - Allowed values
   * - ``flavour``
     - ``n`` for ``nfet_01v8_lvt`` in a P-tap ring, ``p`` for ``pfet_01v8_lvt`` in an N-well ring
     -
     - ``n``, ``p``
   * - ``w``
     - finger width
     - um
     - 0.42 or more, snapped to the 5 nm grid
   * - ``l``
     - gate length
     - um
     - 0.35 or more, snapped to the 5 nm grid
   * - ``units``
     - units per device
     -
     - 4, 8, 12 or 16

Only a multiple of 4 units has an order that is common-centroid and gives each device one row
end. The order is found by a search over 2\ :sup:`units - 1` candidates, which is why it stops
at 16.

Current mirror
~~~~~~~~~~~~~~

``lugworm.primitives.mirror.layout(name, flavour, w, l, diode_units, out_units)`` puts the diode
units at the centre of the row and half of the output units at each side. The units are those of
the pair, and the ratio is ``out_units`` to ``diode_units``. The ports are ``in``, ``out``,
``src`` and ``bulk``.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Unit
     - Allowed values
   * - ``flavour``
     - device and ring, as for the pair
     -
     - ``n``, ``p``
   * - ``w``
     - finger width
     - um
     - 0.42 or more, snapped to the 5 nm grid
   * - ``l``
     - gate length
     - um
     - 0.35 or more, snapped to the 5 nm grid
   * - ``diode_units``
     - units of the diode-connected device
     -
     - 1 or more
   * - ``out_units``
     - units of the output device
     -
     - even, 2 or more

Resistor array
~~~~~~~~~~~~~~

``lugworm.primitives.resarray.layout(name, kind, w, l, resistors, units, pattern=None)`` draws
interleaved resistors of equal poly units in one row, with a dummy unit at each end and a P-tap
ring. Each resistor is a series chain of ``units`` units from port ``a1`` to ``a2`` (``b1`` to
``b2`` and so on), and the dummies are tied to ``bulk``.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Unit
     - Allowed values
   * - ``kind``
     - ``high`` for ``res_high_po``, ``xhigh`` for ``res_xhigh_po``
     -
     - ``high``, ``xhigh``
   * - ``w``
     - body width
     - um
     - 0.35, 0.69, 1.41, 2.85 or 5.73
   * - ``l``
     - body length of one unit
     - um
     - 0.51 or more, on the 5 nm grid
   * - ``resistors``
     - interleaved resistors, lettered A, B, C and on
     -
     - 2 to 26
   * - ``units``
     - series units per resistor
     -
     - even, 2 or more, or odd with a ``pattern``
   * - ``pattern``
     - unit letters along the row, dummies left out
     -
     - each letter ``units`` times, all centroids equal

Without a pattern the row is made of ABBA blocks (ABCCBA for three resistors). An odd unit count
with an even number of resistors has no common-centroid order in one row at all, since the places
of each resistor would have to add up to half a whole number. With an odd number of resistors
such an order may exist (ABCCABBCA for 3 by 3), and it is given as ``pattern``.

Capacitor array
~~~~~~~~~~~~~~~

``lugworm.primitives.caparray.layout(name, side, columns, rows)`` draws two groups of square
``cap_mim_m3_1`` units, interleaved by column, inside a ring of dummy units and a P-tap ring.
The ports are ``ta`` and ``tb`` (the top plates of groups A and B), ``bot`` (the common bottom
plate) and ``bulk``.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Unit
     - Allowed values
   * - ``side``
     - side of one unit's plate
     - um
     - 2 to 30, a multiple of 0.01
   * - ``columns``
     - group of each column, left to right
     -
     - letters ``A`` and ``B``, both used, equal centroids (``ABBA``, ``BBABB``)
   * - ``rows``
     - active rows, each repeating ``columns``
     -
     - 1 or more

Guard rings
~~~~~~~~~~~

``lugworm.primitives.rings.layout(name, kind, width, height)`` draws a ring on its own around a
witness transistor (W = 1 um, L = 0.35 um) whose body is the ring, so that LVS sees the ring reach
the body. The ports are the witness's ``g``, ``d`` and ``s`` and the ring's ``bulk``. Inside a
cell of its own, a ring is drawn by ``rings.draw(design, kind, width, height)``, with the outer
size in nm and at least 1360 nm each way.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Unit
     - Allowed values
   * - ``kind``
     - ``ptap`` for a P-tap ring, ``ntap`` for an N-tap ring in its N-well
     -
     - ``ptap``, ``ntap``
   * - ``width``, ``height``
     - outer size of the ring
     - um
     - 3.38 or more, snapped to the 5 nm grid

A new cell
----------

The script below makes an NMOS pair of 8 units per device with 1 um fingers (W = 16 um per
device) at L = 0.5 um and a 1:4 NMOS mirror of the same unit. It writes both to GDS with their
descriptions in the folder ``new_cells`` and runs the structure check on them. The names follow
those of ``lugworm/cells.py``, where a pair is named after the W of one device and a mirror after
its ratio.

.. code-block:: python

   from pathlib import Path

   from lugworm import groups
   from lugworm.checks import structure
   from lugworm.export import write_gds
   from lugworm.primitives import mirror, pair

   folder = Path("new_cells")
   folder.mkdir(exist_ok=True)

   designs = [
       pair.layout("pair_n_w16_l0p5", flavour="n", w=1.0, l=0.5, units=8),
       mirror.layout("mirror_n_r4_l0p5", flavour="n", w=1.0, l=0.5, diode_units=1, out_units=4),
   ]
   for design in designs:
       write_gds(design, folder / f"{design.name}.gds")
       groups.write(folder / f"{design.name}.groups.json", design.name, design.params["groups"])

   report = structure.check_files(sorted(folder.glob("*.groups.json")))
   for line in report.lines():
       print(line)
   if report.problems:
       raise SystemExit(1)

Its last line is ``structure: 2 groups, 2 rings, 0 problems``. The same check is run from the
shell as ``.venv/bin/python -m lugworm.checks.structure --gds-folder new_cells``, which exits 1
when a problem is found. ``tests/test_library.py`` runs this block in an empty folder and reads
back the units, W and L of the pair from the GDS, so the example cannot fall out of step with the
generators.

A cell that ``make`` is to build and sign-off is to cover is added to the tables of
``lugworm/cells.py`` and to the cell list of ``signoff/primitives.toml``.
