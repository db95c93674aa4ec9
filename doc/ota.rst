Integrator OTAs
===============

Each side of vaf_osc has an active RC integrator built around a two-stage Miller OTA.
``ota_pin`` (side a) has a PMOS input pair for its reference of 0.236 to 0.264 vdd and drives
``vca`` over 0.519 to 0.701 vdd. ``ota_nin`` (side b) has an NMOS input pair for 0.736 to
0.764 vdd and drives ``vcb`` over 0.299 to 0.481 vdd. Both are hand-written schematics in
``cells/`` with the pins ``inp inm out vdd vss en``. While ``en`` is low, the output of
``ota_pin`` is held at ``vdd`` and that of ``ota_nin`` at ``vss``, and the second stage is
switched off by pulling its gate to the rail.

Each OTA carries its own bias, a constant-gm reference whose current is set by a
``res_high_po`` resistor, so the loop bench holds the bias generator with its supply,
temperature and process dependence. In a constant-gm reference the transconductance follows
1/Rs, and the OTAs' unity-gain frequency stays within 14.9 to 22.1 MHz over the corners
below. The start-up pull-up has its gate on ``bn``, so it is fully on while the reference is
dead and carries about 0.13 uA once it runs.

Circuits
--------

The first stage is a five-transistor stage with resistor degeneration in its mirror. The
mirror's own mismatch is then divided by 1 + gm R, which is what lets the offset budget close
without a large, slow mirror. The second-stage input device is sized so that ``o1`` sits at
the mirror's diode voltage over temperature, which keeps the systematic offset flat. The
PMOS pair of ``ota_pin`` has its n-well on ``vdd``. The body effect lifts the tail by about
0.1 V, and without it the pair leaves saturation at fs, 125 C and the lowest reference,
where the PMOS threshold nearly vanishes.

Sizes are W/L in um. Resistors are ``res_high_po_0p35`` units in series (about 1 kOhm per um
of body, plus the contact heads of each unit), and capacitors are ``cap_mim_m3_1``. The currents are drain currents summed over the fingers, as
``python -m lugworm.ota char build/ota`` prints them for tt, 27 C and 1.5 V.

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
     - nfet 8/0.5, pfet 24/2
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
     - pfet 24/1, nfet 8/2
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
(``vca`` = 0.519 vdd with ``vrefa`` = 0.236 vdd, and 0.701 vdd with 0.264 vdd, side b mirrored),
so the bench prints four sets of figures. The loop is broken between ``out`` and the rest of
the loop, and two AC runs inject a voltage and then a current at that point. Their loop
gains are combined as in Middlebrook's method, T = (Tv Ti - 1)/(Tv + Ti + 2), written in the
deck without dividing by the forward current so that an ideal output stage does not break it.
The phase margin is the lowest over all falling unity crossings.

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

The open-loop figures come from ``python -m lugworm.ota char build/ota``, which holds the
output at mid-window with a DC servo and loads it with 150 fF, at the five process corners,
-40, 27 and 125 C and 1.35 and 1.65 V, plus tt at 27 C and 1.5 V (62 runs). The swing is the
output range over which the DC gain stays within 6 dB of its peak. Offsets come from
``python -m lugworm.ota offset build/ota`` with the kit's ``tt_mm`` section and fixed seeds,
and the schematic phase margins from ``signoff sim signoff/vaf_osc_full.toml loop --schematic
--at temp=-40,27,125 --at vdd=1.35,1.5,1.65``: the five corners of the full configuration,
each passive corner with its transistor corner, at every temperature and supply (45 runs,
180 values).

.. list-table::
   :header-rows: 1

   * - Figure
     - ``ota_pin``
     - ``ota_nin``
   * - DC gain, tt 27 C 1.5 V
     - 74.3 dB
     - 66.9 dB
   * - DC gain, least
     - 60.7 dB (fs, 125 C, 1.35 V)
     - 54.1 dB (fs, 125 C, 1.35 V)
   * - Unity-gain frequency with 150 fF, tt
     - 18.2 MHz
     - 18.4 MHz
   * - Unity-gain frequency, least
     - 15.4 MHz (ff, -40 C, 1.35 V)
     - 14.9 MHz (ff, 125 C, 1.35 V)
   * - Loop phase margin on the schematic, tt 27 C 1.5 V
     - 74.2 deg at 5.7 MHz
     - 66.6 deg at 9.3 MHz
   * - Loop phase margin on the schematic, least
     - 70.1 deg (sf_rc_low, 125 C, 1.65 V)
     - 64.0 deg (ff_rc_low, 27 C, 1.65 V)
   * - Output swing, narrowest
     - 0.153 (fs) to 0.786 vdd (ss), both at 125 C and 1.35 V
     - 0.162 (fs) to 0.789 vdd (ss), both at 125 C and 1.35 V
   * - Supply current, tt 27 C 1.5 V
     - 9.04 uA
     - 9.18 uA
   * - Supply current, largest
     - 12.29 uA (ss, 125 C, 1.65 V)
     - 11.79 uA (fs, 125 C, 1.65 V)
   * - Systematic input offset over all corners
     - 0.30 to 1.89 mV
     - -0.03 to 1.60 mV
   * - Offset sigma, 30 samples (seeds 1 to 30)
     - 1.74 mV
     - 1.94 mV
   * - Offset sigma, 200 samples (seeds 1001 to 1200)
     - 1.35 mV
     - 1.39 mV

The swing covers the threshold window at every corner. Both OTAs together with their
references draw 18.2 uA at tt, against 30 uA for the two OTAs and 10 uA for the bias in the
plan's current budget. At a fixed process corner and supply, the systematic offset moves from
-40 to 125 C by up to 1.12 mV in ``ota_pin`` (fs, 1.35 V) and 1.25 mV in ``ota_nin`` (fs,
1.65 V), where the gain of ``ota_nin`` falls to 54 dB. At the period's sensitivity of 9.1 per
unit alpha, 1.25 mV at 1.65 V is 0.69 % of frequency.

The 30-sample spreads scatter: with the same command, seeds 101 to 130 gave 1.25 and 1.29 mV,
seeds 1001 to 1030 gave 1.20 and 1.26 mV, and seeds 5001 to 5030 gave 1.37 and 1.30 mV
(``ota_pin`` first). The 200-sample figures are the ones to budget with.

``python -m lugworm.ota ramp build/ota`` ramps the supply from 0 V in 10 us with ``en`` low,
then raises ``en`` at 30 us, at tt (27 C, 1.5 V), ss and sf (-40 C, 1.35 V), and fs and ff
(125 C, 1.65 V). While ``en`` was low the output of ``ota_pin`` sat at ``vdd`` and that of
``ota_nin`` within 10.2 mV of ``vss`` (fs), and 30 us after ``en`` both references had started
(6.30 to 13.35 uA).

Open points
-----------

* The systematic offset of ``ota_nin`` at fs and 125 C (1.15 and 1.60 mV, gain 54 dB) and its
  move over temperature use 0.69 % of frequency from the drift budget. Its cause is not found
  yet; the drift row of the whole schematic will hold it.
* The input pairs load ``inm`` with several hundred fF against Cint of 100 fF, so the loop
  crosses unity at 4.4 to 12.0 MHz on the schematic, well below the OTA's own unity-gain
  frequency. The ideal-element bench of the sizing step had no input capacitance, so the
  ripple and bandwidth figures there should be checked again with these OTAs.
* Two OTAs at about 1.37 mV each give an alpha spread of 0.0013 at 1.5 V, which leaves about
  0.0008 for the reference string within the plan's 0.0015.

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
     - 141.16 x 52.86 um
   * - DRC, LVS, extraction
     - pass, 123 devices
     - pass, 122 devices
   * - Loop phase margin, extracted, least at tt, ss_cold and ff_hot, 1.35 to 1.65 V
     - 58.63 deg over both sides (ff_hot, 1.65 V)
     -

Over the whole matrix (``signoff run signoff/vaf_osc_full.toml --only spec``: five process
corners, -40, 27 and 125 C, 1.35, 1.5 and 1.65 V, 180 values) the least extracted phase margin
is 57.59 deg, at ff_rc_low, 27 C and 1.65 V. At the crossings of the specification's ranges
(``signoff run signoff/vaf_osc_crossings.toml --only spec``) it is 60.17 deg, at tt. Both runs
are on the input pairs of four units per device; with two units they gave 58.34 and 61.01 deg.
These runs load the OTAs with the extracted comparators. With the stand-in pairs they had
given 58.58, 57.41 and 60.16 deg.

Extraction costs about 6.6 deg of margin: over the whole matrix the least was 64.0 deg on the
schematic and 57.41 deg extracted, both with the stand-in pairs. The ``comp_cap_tenth`` fault cuts both Miller capacitors in
the schematics and the layouts; in the faults check of ``signoff run signoff/vaf_osc.toml`` the
extracted phase margin then reads -3.1 to 2.8 deg with the extracted comparators and the
input pairs of four units (-12.4 to 1.1 deg with pairs of two units, -4.7 to 8.2 deg with the
stand-ins), with every output held inside its window.

The structure check does not see RS and RZ as matched groups, because their halves are
chained through a block net, so their dummies and rings are not held by it.
