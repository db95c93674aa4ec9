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
     - 0.0021 mV
     - fs_rc_high, 125 C
     - 0.5 mV
   * - Mirror ratio error (``mirror.error_pct``), 2.5 to 20 uA per unit
     - 0.039 %
     - ff_rc_low, -40 C
     - 0.5 %
   * - Pair wiring capacitance difference (``pair.cap_imbalance_pct``)
     - 1.11 %
     - ``pair_p_w40_l2p5`` outputs, tt
     - 2 % (own row)
   * - Resistor ratio error (``resarray.ratio_error_pct``)
     - 6e-6 %
     - sf_rc_low, 125 C
     - 0.1 %
   * - Capacitor ratio error (``caparray.ratio_error_pct``)
     - 0.053 %
     - ff_rc_low
     - 0.5 %

The mirror bench runs each mirror at 2.5, 5, 10 and 20 uA per diode unit and prints the signed error of every cell at every current
(``error_signed_pct_i2u5_n1`` and so on) beside the worst magnitude that the row reads.

With the drain-centred units drawn before, the mirror's error grew with current, from 0.19 %
at 2.5 uA to 0.66 % at 20 uA in ``mirror_p_r2_l0p5`` at tt (0.77 % at -40 C, ``signoff sim
signoff/primitives.toml mirror --corner tt``), and the pairs had up to 0.204 mV of offset
(``signoff run signoff/primitives.toml`` on those units). The ``src`` tracks agreed within microvolts, and the cause was
the source contacts: a source region between two units carried two fingers' current through
its contacts, and the one beside a row-end dummy carried one, so the fingers at the row ends
had less source drop. Every unit now has a source region of its own between its two fingers
(layout notes, Matched row), and at tt the worst error fell to 0.038 % and the pair offset to
a few microvolts (``signoff sim signoff/primitives.toml mirror --corner tt`` and ``pair``).

The wiring capacitance of the pairs' two halves differed by up to 31 % (outputs to the tail in
``pair_n_w24_l1``, ``benches/pair_caps.py`` on the extracted netlists) while all tracks ran in
one order, 2.8 % with the tracks changing places at the row's centre, and 1.11 % with the
balancing tab as well (``signoff sim signoff/primitives.toml pair --corner tt`` on each layout). The pair bench reads it from the extracted
netlist (``benches/pair_caps.py``), outputs, inputs and outputs to the tail, as a share of the
net's capacitance.

Mismatch
--------

Each run of the pair and mirror benches prints the signed figure of every cell, and the gated
figure once, the worst magnitude of all cells (and currents), whose sigma the stretch rows
print. The spread below is taken from the signed figures of each cell over the 100 samples
(seeds 1 to 100) of ``signoff sim signoff/primitives.toml pair --samples 100 --corner tt`` and
the same for ``mirror``, at 27 C and, for the mirrors, 5 uA per diode unit.

.. list-table::
   :header-rows: 1

   * - Cell
     - Mean
     - Sigma
     - Sigma over A sqrt(2)/sqrt(WL)
   * - pair_n_w4_l0p35
     - -0.22 mV
     - 6.11 mV
     - 0.93
   * - pair_n_w20_l0p35
     - -0.39 mV
     - 3.27 mV
     - 1.11
   * - pair_n_w24_l1
     - +0.07 mV
     - 1.41 mV
     - 0.89
   * - pair_p_w4_l0p35
     - -0.45 mV
     - 9.53 mV
     - 0.73
   * - pair_p_w20_l0p35
     - +0.06 mV
     - 5.09 mV
     - 0.87
   * - pair_p_w40_l2p5
     - +0.20 mV
     - 1.30 mV
     - 0.84
   * - mirror_n_r1_l1
     - -0.57 %
     - 4.82 %
     - –
   * - mirror_n_r2_l0p5
     - -1.32 %
     - 8.50 %
     - –
   * - mirror_n_r4_l2
     - +0.41 %
     - 2.77 %
     - –
   * - mirror_p_r1_l1
     - +0.04 %
     - 3.70 %
     - –
   * - mirror_p_r2_l0p5
     - -0.97 %
     - 7.28 %
     - –
   * - mirror_p_r4_l2
     - -0.14 %
     - 1.75 %
     - –

A is the kit's threshold mismatch (5.5 mV um for ``nfet_01v8_lvt``, 10.9 mV um for
``pfet_01v8_lvt``), and sqrt(2) makes it a difference of two devices of W L each. The kit's
models of these two devices vary only the threshold under mismatch (``delvto`` in
``models_fet.spice``), so no current-factor term is missing. With 100 samples a sigma is known
to about 7 %, and the pairs lie at 0.73 to 1.11 of the estimate.
