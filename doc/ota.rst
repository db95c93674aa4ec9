Integrator OTAs
===============

Each side of vaf_osc has an active RC integrator built around a two-stage Miller OTA.
``ota_pin`` (side a) has a PMOS input pair for its reference of 0.236 to 0.264 vdd and drives
``vca`` over 0.519 to 0.701 vdd. ``ota_nin`` (side b) has an NMOS input pair for 0.736 to
0.764 vdd and drives ``vcb`` over 0.299 to 0.481 vdd. These output windows hold while the
total loop delay stays within T/8 (3.9 ns). The comparators' delay limits with the latch allow
more, which takes ``vca`` lower and ``vcb`` higher. Both are hand-written schematics in
``cells/`` with the pins ``inp inm out vdd vss en``. While ``en`` is low, the output of
``ota_pin`` is held at ``vdd`` and that of ``ota_nin`` at ``vss``, and the second stage is
switched off by pulling its gate to the rail.

Each OTA carries its own bias, a constant-gm reference whose current is set by a
``res_high_po`` resistor, so the loop bench holds the bias generator with its supply,
temperature and process dependence. In a constant-gm reference the transconductance follows
1/Rs, and the OTAs' unity-gain frequency stays within 14.5 to 21.3 MHz over the corners
below with typical passives, and within 11.6 to 26.9 MHz with the passive corners. The
start-up pull-up has its gate on ``bn``, so it is fully on while the reference is dead and
carries about 0.13 uA once it runs.

Circuits
--------

The first stage is a five-transistor stage with resistor degeneration in its mirror. The
mirror's own mismatch is then divided by 1 + gm R, which is what lets the offset budget close
without a large, slow mirror. The second-stage input device has the mirror's length, and its
current density lies above the mirror's by the step that puts ``o1`` on the mirror's diode
node ``d1``. Under the constant-gm bias the drop on R3 follows absolute temperature, and so
does that step while both devices are in weak inversion, so ``o1`` stays on ``d1`` over
temperature and both mirror devices and both pair devices keep equal drain voltages. The
PMOS pair of ``ota_pin`` has its n-well on ``vdd``. The body effect lifts the tail by about
0.1 V, and without it the pair leaves saturation at fs, 125 C and the lowest reference,
where the PMOS threshold nearly vanishes.

Sizes are W/L in um. Resistors are ``res_high_po_0p35`` units in series (about 1 kOhm per um
of body, plus the contact heads of each unit), and capacitors are ``cap_mim_m3_1``. The
currents are drain currents summed over the fingers, as ``python -m lugworm.ota_char char
build/ota`` prints them for tt, 27 C, 1.5 V and mid-window.

.. list-table:: ``ota_pin``
   :header-rows: 1

   * - Device
     - Size
     - Role
     - Current at tt, 27 C, 1.5 V
   * - MB1, MB2
     - nfet 2/2, 8/2
     - reference core, 4:1
     - 0.94 uA, 0.90 uA
   * - RS
     - 8 units of l = 8.125
     - sets the reference current
     -
   * - MB3, MB4
     - pfet 4/2
     - reference mirror
     -
   * - MS1, MS2, MS3
     - nfet 0.42/1, pfet 0.42/20, nfet 1/1
     - start-up
     - 0.13 uA
   * - MP5
     - pfet 16/2
     - tail
     - 2.82 uA
   * - MP1, MP2
     - pfet 40/4, n-well on vdd
     - input pair (``inm``, ``inp``)
     - 1.41 uA each
   * - MN3, MN4
     - nfet 32/1 with R3, R4 of 4 units of l = 9.825
     - degenerated mirror
     -
   * - MN6, MP7
     - nfet 14/1, pfet 24/2
     - second stage
     - 4.26 uA
   * - CC, RZ
     - 8 x 8 (133 fF), 4 units of l = 5
     - Miller capacitor, nulling resistor
     -
   * - MI1, MI2, MH1, MH2
     - 0.42/0.35 (nfet), 0.42/1 (pfet)
     - enable inverter, holds ``o1`` at ``vss`` and ``out`` at ``vdd``
     -

.. list-table:: ``ota_nin``
   :header-rows: 1

   * - Device
     - Size
     - Role
     - Current at tt, 27 C, 1.5 V
   * - MB1 to MB4, RS, MS1 to MS3
     - as in ``ota_pin``
     - reference and start-up
     - 0.94 uA, 0.90 uA, 0.13 uA
   * - MN5
     - nfet 6/2
     - tail
     - 3.09 uA
   * - MN1, MN2
     - nfet 24/2
     - input pair (``inm``, ``inp``)
     - 1.55 uA each
   * - MP3, MP4
     - pfet 32/1 with R3, R4 of 4 units of l = 7.325 to ``vdd``
     - degenerated mirror
     -
   * - MP6, MN7
     - pfet 18/1, nfet 8/2
     - second stage
     - 4.12 uA
   * - CC, RZ
     - 10 x 10 (206 fF), 4 units of l = 5
     - Miller capacitor, nulling resistor
     -
   * - MI1, MI2, MH1, MH2
     - 0.42/0.35 (nfet), 0.42/1 (pfet)
     - enable inverter, holds ``o1`` at ``vdd`` and ``out`` at ``vss``
     -

Every PMOS that is off while the OTA runs (the enable inverter and the holding devices) has
L = 1 um, because an L = 0.35 um device leaks 0.5 to 0.8 uA at fs and 125 C. On ``o1`` of
``ota_nin``, a high-impedance node fed with 1.55 uA, that would be a large error current. The
schematics list every finger and dummy as the layout draws them, with drain and source areas of 0.17 um
times the finger width, so that the schematic simulations carry junction capacitance before
extraction.

Loop bench
----------

``benches/loop.sp`` closes each integrator as in the oscillator: Rint of 500 kOhm as ten
``res_high_po_0p35`` units of l = 49.3 um, Cint of 100 fF as one ``cap_mim_m3_1`` of
6.92 x 6.92 um, and the drawn comparator on the output (``comp_nin`` on side a, ``comp_pin``
on side b, extracted with capacitance only), its timing-node input held at the threshold so
that its pair sits balanced. Cint alone gives no DC operating point,
so a servo with an integration time of 10^6 s moves the source behind Rint until the OTA
output sits at its target. Its correction is limited to +/-0.1 V, because an unlimited servo
let ngspice settle on a branch with the input gate hundreds of volts away.

Each side is probed at both ends of its window, with the reference that goes with that end
(``vca`` = 0.519 vdd with ``vrefa`` = 0.236 vdd, and 0.701 vdd with 0.264 vdd, side b
mirrored). The loop is broken between ``out`` and the rest of
the loop, and two AC runs inject a voltage and then a current at that point. Their loop
gains are combined as in Middlebrook's method, T = (Tv Ti - 1)/(Tv + Ti + 2), written in the
deck without dividing by the forward current so that an ideal output stage does not break it.
The phase margin is the lowest over all falling unity crossings.

The reference reaches ``inp`` through a resistor that stands for the string tap and one path
of its trim tree, and the reference node carries its MiM decoupling capacitor of 15.8 x
15.8 um (0.5 pF) to the nearer rail. Each window end is probed at the least and at the largest
source resistance that the planned string and tree present (``rsource_a_least`` = 120 kOhm,
``rsource_a`` = 230 kOhm, ``rsource_b_least`` = 179 kOhm, ``rsource_b`` = 490 kOhm, from
``python -m lugworm.sizing.budgets source``). The bench thus prints eight sets of figures,
the least-source loops named with an ``s`` (``als``). With the capacitor the least source is the
harder case. The changes to the plan give the sweep over the whole range of resistance that
chose the capacitor.

.. list-table:: Figures of the loop bench
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``pm_deg``
     - phase margin, 0 when there is no unity crossing or the output is not held at its target
   * - ``vc_mv``
     - settled output, which must lie within 2 mV of its target and of the window
   * - ``window_ok``
     - 1 when that holds
   * - ``offset_mv``
     - servo correction, the OTA's input offset at that output
   * - ``fc_mhz``
     - frequency of the crossing with the lowest margin

``tests/test_loop.py`` runs the bench with ideal Rint and Cint on the two-pole macromodels of
``tests/cases/loop/two_pole.spice``, whose loop gain is known in closed form. The bench reads
59.27 deg against a calculated 59.27 deg, with and without 5 mV of input offset, and 49.70 deg
against 49.70 deg for a macromodel just under the limit. For a gain with a resonant bump it
reads the lower of two crossings, 101.10 deg against 101.09 deg where the first is lower and
71.49 deg against 71.48 deg where the second is. The test allows 1 deg. A target 2.5 mV
outside the window, an offset beyond the servo's range and a loop with no crossing all
read 0.

Results
-------

The open-loop figures come from ``python -m lugworm.ota_char char build/ota --passives typ low
high``. It holds the output with a DC servo at each end of the window, with the reference
that goes with that end (as in the loop bench), and loads it with 150 fF. It runs the five
process corners with typical, low and high passives at -40, 27 and 125 C and 1.35 and 1.65 V,
plus tt at 27 C and 1.5 V (183 runs for each OTA). The swing is the output range over which the DC gain
stays within 6 dB of its peak. The offset change is the change from -40 to 125 C at a fixed
corner, supply and window end, and its share of frequency is 9.13 times the change over vdd.
Offset sigmas come from ``python -m lugworm.ota_char offset build/ota --samples 200
--first-seed 1001`` with the kit's ``tt_mm`` section, at mid-window.

.. list-table::
   :header-rows: 1

   * - Figure
     - ``ota_pin``, low end
     - ``ota_pin``, high end
     - ``ota_nin``, low end
     - ``ota_nin``, high end
   * - Output, reference (vdd)
     - 0.519, 0.236
     - 0.701, 0.264
     - 0.299, 0.736
     - 0.481, 0.764
   * - DC gain, tt 27 C 1.5 V
     - 74.2 dB
     - 73.7 dB
     - 67.9 dB
     - 67.9 dB
   * - DC gain, least (fs, 125 C, 1.35 V)
     - 61.9 dB (low passives)
     - 63.3 dB (low passives)
     - 55.5 dB (high passives)
     - 56.5 dB (high passives)
   * - Unity-gain frequency with 150 fF, tt
     - 17.3 MHz
     - 17.2 MHz
     - 17.7 MHz
     - 18.0 MHz
   * - Unity-gain frequency, least (high passives, 1.35 V)
     - 11.7 MHz (ff, -40 C)
     - 11.6 MHz (ff, -40 C)
     - 11.8 MHz (ff, 125 C)
     - 12.0 MHz (ff, 125 C)
   * - Systematic input offset, tt 27 C 1.5 V
     - 0.11 mV
     - 0.06 mV
     - 0.02 mV
     - -0.08 mV
   * - Systematic input offset over all corners
     - -0.03 to 0.34 mV
     - -0.08 to 0.21 mV
     - -0.28 to 0.69 mV
     - -0.64 to 0.29 mV
   * - Offset change from -40 to 125 C, largest
     - -0.13 mV, 0.09 % (ss, low passives, 1.35 V)
     - -0.14 mV, 0.10 % (ss, low passives, 1.35 V)
     - +0.42 mV, 0.23 % (fs, high passives, 1.65 V)
     - -0.35 mV, 0.24 % (fs, low passives, 1.35 V)

.. list-table::
   :header-rows: 1

   * - Figure
     - ``ota_pin``
     - ``ota_nin``
   * - Output swing, narrowest (both ends alike within 0.002 vdd)
     - 0.140 (fs, low passives) to 0.774 vdd (ss, low passives), both at 125 C and 1.35 V
     - 0.167 (fs, low passives) to 0.753 vdd (ss, low passives), both at 125 C and 1.35 V
   * - Supply current, tt 27 C 1.5 V
     - 9.04 uA
     - 9.17 uA
   * - Supply current, largest
     - 14.93 uA (ss, low passives, 125 C, 1.65 V)
     - 14.03 uA (fs, low passives, 125 C, 1.65 V)
   * - Offset sigma, 200 samples (seeds 1001 to 1200)
     - 1.38 mV
     - 1.41 mV

The swing covers the threshold window at every corner. Both OTAs together with their
references draw 18.2 uA at tt. The supply current rises with the low passive corner, because
the reference current follows 1/Rs.

The second-stage input devices were resized for the offset change (MN6 from 8/0.5 to 14/1,
MP6 from 24/1 to 18.6/1). Before, ``o1`` sat above ``d1`` at fs and 125 C. In ``ota_pin`` that
left MP2 less drain voltage than MP1 at the lowest reference, where the pair has little to
spare, and in ``ota_nin`` it unbalanced a mirror that runs at about four thermal voltages of
Vsd there. The offsets then moved by 2.09 and 1.44 mV over temperature (1.41 % and 0.80 % of
frequency), and the least gains were 57.2 and 53.5 dB at fs, 125 C, 1.35 V and the low end
(same command on the earlier cells, typical passives). The mirror of ``ota_nin`` still runs
near four thermal voltages of Vsd at that corner, which holds its gain to 55.5 dB there. A
narrower mirror would raise that, but it raises the mirror's gate voltage at sf and -40 C as
well and takes the drain headroom of the input pair at the top of the reference range
(design review).

Offset change bench
~~~~~~~~~~~~~~~~~~~

``benches/offset.sp`` holds both OTAs at both ends of their windows with the same servo and
runs the operating point at -40 C and then at 125 C, so one run gives the change at the
corner's process, passives and supply. It prints each end's offsets and change, and each
OTA's worse end as ``pin_change_pct`` and ``nin_change_pct``, which the project's own rows in
``signoff/vaf_osc.design.toml`` hold at 0.3 %. That is the drift budget's line for the
comparators, the OTAs' offset drift and the ripple shape together. Each OTA is charged the
whole period's sensitivity, although its offset moves only its own half period, so the two
OTAs together stay within the line. The rows do not keep a share of it for the comparators and
the ripple shape. With the figures of ``signoff run signoff/vaf_osc_full.toml --only spec`` in
the table below, the two OTAs move the period by at most (0.088 + 0.231)/2 = 0.16 %, which
leaves 0.14 %. The oscillator's drift row, still open, judges the sum.

``tests/test_offset_bench.py`` runs the bench on macromodels whose offset moves by a set
amount per kelvin: a change of 0.301 % reads 0.301 %, a falling offset reads like a rising one,
and in three cases that put the worse end at each end of each side the bench picks it. On
the drawn schematics at fs, 1.35 V and typical passives the bench read 0.2697 and 0.3370 mV
for ``ota_pin`` at the low end, and separate runs of the characterisation at -40 and 125 C
read 0.270 and 0.337 mV.

.. list-table:: Offset change rows, extracted
   :header-rows: 1

   * - Run
     - ``ota_pin``
     - ``ota_nin``
   * - ``signoff run signoff/vaf_osc.toml``
     - 0.080 % (ss_cold, 1.35 V)
     - 0.152 % (ff_hot, 1.35 V)
   * - ``signoff run signoff/vaf_osc_full.toml --only spec``
     - 0.088 % (sf_rc_low, 1.35 V)
     - 0.231 % (fs_rc_high, 1.65 V)
   * - ``signoff run signoff/vaf_osc_crossings.toml --only spec``
     - 0.093 % (ss_cold_low_rc_low, 1.35 V)
     - 0.231 % (fs_hot_high_rc_high, 1.65 V)

The fault ``ota_nin_r4_left_out`` leaves out R4, so that MP4 has its source on ``vdd`` while
MP3 keeps R3. The offset of ``ota_nin`` then follows the drop on R3. With the patch applied to
a copy, ``signoff run signoff/vaf_osc.toml --only spec`` read 5.87 to 7.89 % on
``ota_nin_offset_change`` (most at ff_hot, 1.35 V), and 30.4 deg of loop margin.

``python -m lugworm.ota_char ramp build/ota`` ramps the supply from 0 V in 10 us with ``en`` low,
then raises ``en`` at 30 us, at tt (27 C, 1.5 V), ss and sf (-40 C, 1.35 V), and fs and ff
(125 C, 1.65 V). While ``en`` was low the output of ``ota_pin`` sat at ``vdd`` and that of
``ota_nin`` within 8.0 mV of ``vss`` (fs), and 30 us after ``en`` both references had started
(6.67 to 13.23 uA).

Open points
-----------

* The input pairs load ``inm`` with several hundred fF against Cint of 100 fF, so the loop
  crosses unity well below the OTA's own unity-gain frequency. The ideal-element bench of the
  sizing step had no input capacitance, so the ripple and bandwidth figures there should be
  checked again with these OTAs.
* The two OTAs' offset sigmas of 1.38 and 1.41 mV give an alpha spread of 0.00132 at 1.5 V,
  which leaves about 0.0007 for the reference string within the plan's 0.0015.

Layout
------

Both OTAs are assembled from the library's primitives by ``lugworm/blocks/ota.py``, each
child in its own guard ring, and routed in one channel of 17 met4 tracks with a met3 spine
from every child port. The NMOS rows, the resistor arrays and the Miller capacitor lie below
the channel and the PMOS rows above it. The input pair is a common-centroid ``pair`` of four
units per device (ABBABAAB, each unit two fingers around its own source),
the degenerated mirror legs are one ABBA row whose legs are separated by off dummies, and the
reference mirror is a ``mirror``. A resistor of the reference (RS) and the nulling resistor
(RZ) are each two halves joined by a block net.

.. list-table:: ``signoff run signoff/vaf_osc.toml``
   :header-rows: 1

   * - Figure
     - ``ota_pin``
     - ``ota_nin``
   * - Size
     - 145.08 x 56.16 um
     - 141.16 x 51.95 um
   * - DRC, LVS, extraction
     - pass, 123 devices
     - pass, 122 devices
   * - Loop phase margin, extracted, least at tt, ss_cold and ff_hot, 1.35 to 1.65 V
     - 60.88 deg over both sides (ff_hot, 1.65 V, side b, low end, least source)
     -

Over the whole matrix (``signoff run signoff/vaf_osc_full.toml --only spec``: five process
corners, -40, 27 and 125 C, 1.35, 1.5 and 1.65 V) the least extracted phase margin is
60.29 deg, on side b at ff_rc_low, 27 C and 1.65 V with the least source. At the crossings of the specification's ranges (``signoff run
signoff/vaf_osc_crossings.toml --only spec``) it is 62.41 deg, at tt. These runs load the OTAs with the
extracted comparators and feed ``inp`` through the least and the largest source with the
decoupling capacitor. Before the reference source was in the bench and before the second
stages were resized, the same three runs gave 58.63, 57.59 and 60.17 deg.

The ``comp_cap_tenth`` fault cuts both Miller capacitors in the schematics and the layouts. In
the faults check of ``signoff run signoff/vaf_osc.toml`` the extracted phase margin then reads
-4.6 to 4.2 deg, with every output held inside its window.

The structure check does not see RS and RZ as matched groups, because their halves are
chained through a block net, so their dummies and rings are not held by it.
