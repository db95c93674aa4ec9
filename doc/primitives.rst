Primitive cells
===============

Every primitive is generated from the parameters in ``lugworm/cells.py`` and signed off in
``signoff/primitives.toml``: the kit's DRC in KLayout and Magic, LVS with Netgen, extraction
with wiring resistance (capacitance only on the MiM arrays) and the benches below at the five
process corners of the primitives' limits and at -40, 27 and 125 C. The layouts are described
in the layout notes, and the structure check holds their guard rings, dummies and centroids.
It also requires every unit of a matched group to be drawn exactly like the others on diffusion,
poly and ``licon1`` (``capm`` and ``via3`` for MiM units), mirror images allowed.

Systematic errors
-----------------

.. list-table:: ``signoff run signoff/primitives.toml``, worst over every cell, corner and temperature
   :header-rows: 1

   * - Figure
     - Worst
     - Where
     - Limit
   * - Pair input offset (``pair.offset_mv``)
     - 0.204 mV
     - fs_rc_high, 125 C
     - 0.5 mV
   * - Mirror ratio error (``mirror.error_pct``)
     - 0.386 %
     - sf_rc_low, -40 C
     - 0.5 %
   * - Resistor ratio error (``resarray.ratio_error_pct``)
     - 6e-6 %
     - sf_rc_low, 125 C
     - 0.1 %
   * - Capacitor ratio error (``caparray.ratio_error_pct``)
     - 0.053 %
     - ff_rc_low
     - 0.5 %

The mirror's error is the largest share of its limit. It comes from the wiring resistance of
the ``in`` and ``src`` nets, which carry the input current past the gates.

Mismatch
--------

The gated figures are magnitudes, so their spread reads low when the mean is near zero. The
spread below is taken from the signed figures (``offset_signed_mv``, ``error_signed_pct``) of
each cell over the 30 samples of ``signoff sim signoff/primitives.toml pair --samples 30
--corner tt`` and the same for ``mirror``, at 27 C. The stretch rows of the limits read the
magnitudes of all cells of a bench at once and are not measured.

.. list-table::
   :header-rows: 1

   * - Cell
     - Mean
     - Sigma
   * - pair_n_w4_l0p35
     - -1.46 mV
     - 8.29 mV
   * - pair_n_w20_l0p35
     - +0.29 mV
     - 3.09 mV
   * - pair_n_w24_l1
     - -0.70 mV
     - 1.51 mV
   * - pair_p_w4_l0p35
     - -3.67 mV
     - 12.27 mV
   * - pair_p_w20_l0p35
     - -0.48 mV
     - 5.57 mV
   * - pair_p_w40_l2p5
     - +0.11 mV
     - 1.46 mV
   * - mirror_n_r1_l1
     - -1.24 %
     - 5.42 %
   * - mirror_n_r2_l0p5
     - -2.59 %
     - 9.64 %
   * - mirror_n_r4_l2
     - -0.05 %
     - 3.74 %
   * - mirror_p_r1_l1
     - -0.68 %
     - 6.10 %
   * - mirror_p_r2_l0p5
     - +0.79 %
     - 7.87 %
   * - mirror_p_r4_l2
     - +1.25 %
     - 3.50 %

With 30 samples a sigma is known to about 13 %. Every mean but one lies within two standard
errors of zero, and that of pair_n_w24_l1 lies 2.5 standard errors off. The pair sigmas are
1.3 to 1.8 times the threshold-only Pelgrom estimate from the plan's constants, because the
kit's mismatch model also varies the current factor.
