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
1/Rs, and the OTAs' unity-gain frequency stays within 17.5 to 29.2 MHz over the corners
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

Sizes are W/L in um. Resistors are ``res_high_po_0p35`` units (about 1 kOhm per um), and
capacitors are ``cap_mim_m3_1``.

.. list-table:: ``ota_pin``
   :header-rows: 1

   * - Device
     - Size
     - Role
     - Current at tt, 27 C, 1.5 V
   * - MB1, MB2
     - nfet 2/2, 8/2
     - reference core, 4:1
     - 1.13 uA, 1.10 uA
   * - RS
     - l = 65 (65 kOhm)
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
     - 3.58 uA
   * - MP1, MP2
     - pfet 40/4, n-well on vdd
     - input pair (``inm``, ``inp``)
     - 1.79 uA each
   * - MN3, MN4
     - nfet 32/1 with R3, R4 of l = 39.3 (40 kOhm)
     - degenerated mirror
     -
   * - MN6, MP7
     - nfet 8/0.5, pfet 24/2
     - second stage
     - 5.42 uA
   * - CC, RZ
     - 8 x 8 (133 fF), l = 20 (21 kOhm)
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
     - 1.13 uA, 1.10 uA, 0.13 uA
   * - MN5
     - nfet 6/2
     - tail
     - 3.88 uA
   * - MN1, MN2
     - nfet 24/2
     - input pair (``inm``, ``inp``)
     - 1.94 uA each
   * - MP3, MP4
     - pfet 32/1 with R3, R4 of l = 29.3 (30 kOhm) to ``vdd``
     - degenerated mirror
     -
   * - MP6, MN7
     - pfet 24/1, nfet 8/2
     - second stage
     - 5.36 uA
   * - CC, RZ
     - 10 x 10 (206 fF), l = 20 (21 kOhm)
     - Miller capacitor, nulling resistor
     -
   * - MI1, MI2, MH1, MH2
     - 0.42/0.35 (nfet), 0.42/1 (pfet)
     - enable inverter, holds ``o1`` at ``vdd`` and ``out`` at ``vss``
     -

Every PMOS that is off while the OTA runs (the enable inverter and the holding devices) has
L = 1 um, because an L = 0.35 um device leaks 0.5 to 0.8 uA at fs and 125 C. On ``o1`` of
``ota_nin``, a high-impedance node fed with 1.9 uA, that would be a large error current. The schematics list
every finger and dummy as the layout draws them, with drain and source areas of 0.17 um
times the finger width, so that the schematic simulations carry junction capacitance before
extraction.

Loop bench
----------

``benches/loop.sp`` closes each integrator as in the oscillator: Rint of 500 kOhm as ten
``res_high_po_0p35`` units of l = 49.3 um, Cint of 100 fF as one ``cap_mim_m3_1`` of
6.92 x 6.92 um, and the comparator input pair on the output (nfet 20/0.35 on side a, pfet
40/0.35 on side b, 5 uA tail) with 20 fF of wiring. Cint alone gives no DC operating point,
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
-40, 27 and 125 C and 1.35 and 1.65 V, plus tt at 27 C and 1.5 V. The swing is the output range
over which the DC gain stays within 6 dB of its peak. Offsets come from
``python -m lugworm.ota offset build/ota`` with the kit's ``tt_mm`` section and fixed seeds,
and the phase margins from ``signoff sim`` with the loop bench on the schematics, at the
five process corners at -40, 27 and 125 C with typical passives, and at -40 and 125 C with
resistors and capacitors both low and both high, each at 1.35, 1.5 and 1.65 V
(105 runs, 420 values).

.. list-table::
   :header-rows: 1

   * - Figure
     - ``ota_pin``
     - ``ota_nin``
   * - DC gain, tt 27 C 1.5 V
     - 74.4 dB
     - 67.5 dB
   * - DC gain, least
     - 61.0 dB (fs, 125 C, 1.35 V)
     - 59.1 dB (fs, 125 C, 1.35 V)
   * - Unity-gain frequency with 150 fF, tt
     - 22.4 MHz
     - 22.6 MHz
   * - Unity-gain frequency, least
     - 18.2 MHz (sf, -40 C, 1.35 V)
     - 17.5 MHz (ff, 125 C, 1.35 V)
   * - Loop phase margin, tt 27 C 1.5 V
     - 73.0 deg at 6.8 MHz
     - 66.9 deg at 11.4 MHz
   * - Loop phase margin, least
     - 69.1 deg (ss, 125 C, passives low, 1.65 V, top of window)
     - 63.5 deg (tt, 125 C, passives low, 1.65 V, bottom of window)
   * - Loop phase margin, least with typical passives
     - 70.3 deg (fs, 125 C, 1.65 V)
     - 65.8 deg (fs, 27 C, 1.5 V)
   * - Output swing, narrowest
     - 0.181 to 0.792 vdd (fs, 125 C, 1.35 V)
     - 0.164 (fs) to 0.805 vdd (ss), both at 125 C and 1.35 V
   * - Supply current, tt 27 C 1.5 V
     - 11.34 uA
     - 11.58 uA
   * - Supply current, largest
     - 15.73 uA (fs, 125 C, 1.65 V)
     - 13.75 uA (fs, 125 C, 1.65 V)
   * - Systematic input offset over all corners
     - -0.06 to 0.40 mV
     - -0.32 to 0.19 mV
   * - Offset sigma, 30 samples (seeds 1 to 30)
     - 0.76 mV
     - 0.80 mV
   * - Offset sigma, 200 samples (seeds 1001 to 1200)
     - 1.31 mV
     - 1.35 mV

The swing covers the threshold window at every corner, and the bench held every output at
both ends of its window. Both OTAs together with their references draw 22.9 uA at tt, against
30 uA for the two OTAs and 10 uA for the bias in the plan's current budget. At a fixed process
corner and supply, the systematic offset moves from -40 to 125 C by at most 0.25 mV in
``ota_pin`` and 0.33 mV in ``ota_nin`` (fs, 1.35 V). At the period's sensitivity of 9.1 per
unit alpha, 0.33 mV at 1.35 V is 0.22 % of frequency.

The spread of seeds 1 to 30 is low by chance. With the same command, seeds 101 to 130 gave
1.10 and 1.14 mV, seeds 1001 to 1030 gave 1.39 mV for both, and seeds 5001 to 5030 gave
1.60 and 1.62 mV. Adding up each device's offset sensitivity (1 mV in series with each gate in
turn, at tt) times the kit's per-device sigma predicts 1.45 mV for ``ota_pin`` and 1.42 mV for
``ota_nin``, so the 200-sample figures are the ones to budget with. The pair is the largest
term (0.86 mV per device in ``ota_pin``), then the degenerated mirror (about 0.5 mV per device)
and its resistors.

``python -m lugworm.ota ramp build/ota`` ramps the supply from 0 V in 10 us with ``en`` low,
then raises ``en`` at 30 us. At tt, ss and sf at -40 C and 1.35 V, and fs and ff at 125 C
and 1.65 V, the output was held within 10 mV of its rail while ``en`` was low, and both
references had started (8.4 to 16.2 uA, 30 us after ``en``).

Compensation capacitor cut to a tenth
-------------------------------------

With CC cut to a tenth (13 fF in ``ota_pin``, 21 fF in ``ota_nin``, on a copy of the cells),
``signoff sim`` with the loop bench read -8.0 to -6.2 deg at tt over 1.35 to 1.65 V,
-3.6 to 5.9 deg at ss and -40 C with high passives, and -19.4 to -9.5 deg at ff and 125 C
with low passives. Every output was held at its target inside the window.

Open points
-----------

* Only schematics have been simulated. Layout, extraction and sign-off of the cells are
  not done, and extraction will add capacitance at ``o1``, at the mirror node and at the
  output. The least margin of 63.5 deg leaves 13.5 deg for that.
* The input pairs load ``inm`` with several hundred fF against Cint of 100 fF, so the loop
  crosses unity at 4.9 to 16.9 MHz, well below the OTA's own unity-gain frequency. The
  ideal-element bench of the sizing step had no input capacitance, so the ripple and
  bandwidth figures there should be checked again with these OTAs.
* Two OTAs at about 1.3 mV each give an alpha spread of 0.0012 at 1.5 V, which leaves about
  0.0009 for the reference string within the plan's 0.0015.

Layout
------

Both OTAs are assembled from the library's primitives by ``lugworm/blocks/ota.py``, each
child in its own guard ring, and routed in one channel of 17 met4 tracks with a met3 spine
from every child port. The NMOS rows, the resistor arrays and the Miller capacitor lie below
the channel and the PMOS rows above it. The input pair is a common-centroid ``pair`` (ABBA),
the degenerated mirror legs are one ABBA row whose legs are separated by off dummies, and the
reference mirror is a ``mirror``. A resistor of the reference (RS) and the nulling resistor
(RZ) are each two halves joined by a block net.

.. list-table:: ``signoff run signoff/vaf_osc.toml``
   :header-rows: 1

   * - Figure
     - ``ota_pin``
     - ``ota_nin``
   * - Size
     - 103.96 x 61.16 um
     - 110.74 x 52.85 um
   * - DRC, LVS, extraction
     - pass, 42 devices
     - pass, 42 devices
   * - Loop phase margin, extracted, least at tt, ss_cold and ff_hot, 1.35 to 1.65 V
     - 58.58 deg over both sides (ff_hot, 1.65 V)
     -

Over the whole matrix (``signoff run signoff/vaf_osc_full.toml --only spec``: five process
corners, -40, 27 and 125 C, 1.35, 1.5 and 1.65 V, 180 values) the least extracted phase margin
is 57.41 deg, at ff_rc_low, 27 C and 1.65 V. At the crossings of the specification's ranges
(``signoff run signoff/vaf_osc_crossings.toml --only spec``) it is 60.16 deg, at tt.

Extraction costs about 6 deg of margin. When the schematics were rewritten finger by finger,
the schematic phase margin went from 63.71 to 64.68 deg, because of the smaller junction
areas. The ``comp_cap_tenth`` fault cuts both Miller capacitors in the schematics and the
layouts, and the extracted phase margin then reads -4.7 to 8.2 deg.

The structure check does not see RS and RZ as matched groups, because their halves are
chained through a block net, so their dummies and rings are not held by it.
