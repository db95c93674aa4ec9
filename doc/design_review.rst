Design review
=============

Before any design work the plan was taken apart by three readers who had no part in it and had only the specification, the plan with its locked limits and the thesis. Each hunted one kind of failure across the whole design: ordinary operation, limits and mode changes, and budgets. They worked from hand calculations and a few short ngspice runs on single kit devices. The plan's core numbers were recomputed and held, among them (R1+R2)C = 13.9 ns, the peak of 0.675 vdd, the alpha sensitivities and the trim coverage. The first seven rows of the table are the faults found then, and each fix is now part of the plan.

A second set of four cases came later, again found by reading the plan and the specification. We ran the switch-overlap case in an ideal-element deck, ``benches/ideal/overlap.sp`` (ideal switches, comparators and integrators at n = 6, alpha = 0.25, (R1+R2)C = 13.9 ns and 1.5 V), whose period of 31.257 ns lies 0.003 % from the periodic steady-state solution. The bias and lowest-alpha cases were checked with hand calculations from the plan's numbers, and the sign case against the bench convention. All four held for the plan and are rows 8 to 11. Where a row's test belongs to a later step of the plan's order of work, the row names that step.

The last seven rows are the integrator OTAs' offset over temperature and the loop bench's
reference, found on the built OTAs, and what a reader found in the plan change on the
reference source, given only the specification and the changed plan. That reader worked from hand calculations and single-device runs of
the kit, repeated the string and tree figures within 0.5 kOhm, and did not run the extracted
OTAs.

.. list-table::
   :header-rows: 1
   :widths: 34 8 34 24

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - With Cint as its only feedback the integrator in the loop bench has no DC operating point. An offset of 0.5 to 1.5 mV times 60 dB of gain puts the OTA output on a rail with the second stage in triode, the probe then sees a near single-pole loop, and the Cc/10 fault can still read 50 deg.
     - High
     - In the bench only, a sub-hertz servo on the source behind Rint holds the OTA output at its working ``vc``. The bench prints the settled ``vc``, fails when it lies outside the working window, and probes at both ends of the window.
     - ``tests/test_loop.py``: the probe on a two-pole macromodel of known margin reads within 0.01 deg, also with 5 mV of input offset. The ``comp_cap_tenth`` fault of the oscillator configuration fails the phase-margin row on the extracted OTAs with ``vc`` inside the window (-12.4 to 1.1 deg, with the extracted comparators on the outputs).
   * - Frequency figures are taken before the averaging loop settles (time constant about Rint Cint / 0.27, 1.9 us at tt and 2.9 us at ss and -40 C). An ``.ic`` from the solver cannot hold the final ``vc``, which moves 87 mV when the delay goes from 1.5 to 3.5 ns. Started 20 mV off, the frequency is still 0.9 % off at 2 us, and a short window biases the trim, supply and drift figures by about 0.5 % per ns of delay change.
     - High
     - Every trimmed-frequency deck needs two 1 us windows within 0.03 % or prints a failing figure at its time cap. It prints ``v(vca)`` at the start, because ngspice drops an ``.ic`` on a missing net without a message, and chains its search from the previous end state. Rint Cint is as small as the ripple allows.
     - The ideal-element benches show the settling time and the ripple (``python -m lugworm.sizing.ideal``, run in ``make check``). A unit case with a too-short window must fail, and an ss, -40 C ``freq`` run started 50 mV off must agree with a seeded run within 0.05 % (the whole-schematic step).
   * - The comparator common-mode table left out the delay. The threshold sits below the peak by the slope times the comparator delay plus about 1 ns of latch and drivers, so on the plan's first-cut core, which has no Rint, ``vca`` spans 0.525 to 0.72 vdd and ``vcb`` 0.28 to 0.475 vdd over the fine trim window and total delays up to T/8. At ss, -40 C, 1.35 V and the lowest alpha, ``vca`` is 0.71 V and a 4/0.35 NMOS pair at 5 uA leaves its tail 90 mV (87 mV on the PMOS side), so the delay runs away.
     - Medium
     - The table is corrected, and the delay budget comes from the pair headroom at the slowest crossing. On the chosen core, with Rint, ``vca`` spans 0.519 to 0.701 vdd and ``vcb`` 0.299 to 0.481 vdd (``python -m lugworm.sizing.choice``), the window of the OTA and comparator notes and of the loop bench for total loop delays up to T/8. Both pairs were first set at about 20/0.35, which holds for the NMOS pair only. On a 40/1 tail at sf and -40 C a PMOS pair of 20/0.35 keeps 2 mV of tail margin at 5 uA and -38 mV at 10 uA, so ``comp_pin`` is drawn at 40/0.35 per device and ``comp_nin`` at 20/0.35, both on 10 uA. Their comparator shares are 3.65 ns (sf) and 4.62 ns (fs) (``python -m lugworm.sizing.budgets headroom build/sizing/headroom``, see the sizing notes). The crossings include ss, -40 C, 1.35 V with res and cap high.
     - A comparator delay sweep over 0.45 to 0.75 vdd of common mode at ss, -40 C and 1.35 V (the comparator and switch step), and the lowest-alpha crossing run of the last row (the crossings step).
   * - The thesis's Rint correction was applied to the charge phase only. Rint returns to the OTA virtual ground at ``vref``, so its mean current is zero and Rint = 14.4 (R1+R2) moves the period by 0.02 %. The wrong correction moves the solved (R1+R2)C by 1.4 % and breaks the 1 % match of the sizing use case.
     - Medium
     - The solver models Rint to ``vref`` in both phases, and Rint is sized for settling and ripple only.
     - The solver against the ideal-element bench at three alphas, and at Rint of 14.4 and 3 times (R1+R2) within 0.1 % (``python -m lugworm.sizing.ideal``, run in ``make check``).
   * - The matching rows cannot see layout faults. The kit has no gradient model, so a pair drawn AABB reads 0 mV like ABBA. The plan took a cell without MOS to be extracted without resistance, so that four extra ``li1`` squares in one branch of a resistor array (49 ohm, 1.9 % of a 2.59 kOhm unit) would read 0.0 % against a 0.1 % limit.
     - Medium
     - The structure check also compares unit centroids and the interleave pattern with the generator's description, and the wiring resistance of matched branches. The pair and the mirror are extracted with ``rc`` parasitics.
     - The structure check in ``make check``, and the planted faults ``pair_units_swapped`` and ``li1_jumper`` (with ``guard_ring_removed`` and ``dummy_removed``), each of which fails it in the primitives configuration. Magic did extract wiring resistance on our resistor arrays, so they use ``rc`` too, and the ``li1_jumper`` fault also moves the resistor ratio figure.
   * - PMOS switches leak when hot. At Vsd = 0.8 V and L = 0.35 um, ``pfet_01v8_lvt`` leaks 60 nA/um at tt and 125 C and 296 nA/um at ff and 125 C, against 0.15 nA/um for the NMOS. The worst PMOS corner is fs and 125 C, with 546 nA/um (``python -m lugworm.sizing.budgets leakage build/sizing/leakage``, see the sizing notes). A plain 28 um S1b puts 1.7 uA into R2b (57.9 kOhm), lifts the charge asymptote by 97 mV and moves the frequency by -6 % at tt and -31 % at ff, against the 3 % drift limit. The range switches and trim trees leak the same way.
     - High
     - Every switch on the timing path or the reference keeps its off current at fs and 125 C times the resistance it feeds below 3 mV. S1b and every PMOS like it is a T-switch whose middle node is held at ``vss`` while off, the trim trees use L of at least 1 um, no timing node floats, and S1 is sized for the drift of its resistance.
     - The drift row at tt and at the hot corners (the whole-schematic step), the trim row of the crossings (the crossings step), and a hand check of the extracted S1b off current at fs and 125 C times R2b against the drift bench's shift at 125 C (the whole-layout step).
   * - The CI time budget did not close. Counting runs, the oscillator part of the short form took 44 to 73 min against its 40 min slot, and CI 60 to 89 min against 60, at 10 us per transient and 0.33 s per period for a 490-MOSFET stand-in deck (0.6 s with ``reltol=1e-4``).
     - High
     - The mismatch row uses a search-only ``trim`` bench (changed in the locked limits). The search is chained and takes at most three runs from a predicted code, a run outside the trim span stops at once, the jitter bench is bounded to 100 periods, and Rint Cint is chosen for fast settling. The budget is kept as runs times measured cost.
     - A timed run of the short-form oscillator configuration on 8 cores, summing the per-run times in signoff's logs against 40 min, on the first whole layout (the whole-layout step) and again at every landing that changes a bench.
   * - The plan turns every PMOS switch on before the NMOS turns off, so with an overlap d each side charges for T/2 - d and discharges for T/2 + d, which the loop cannot absorb. In the ideal-element deck the period grows by 6.40 d (+2.05 % at 0.1 ns, +6.06 % at 0.3 ns), as predicted from the mean condition. A 25 % change of a 0.3 ns overlap over supply uses the whole 1.5 % supply row, and the 1 % drift margin allows about 50 ps.
     - High
     - S1a and S1b are driven from one node, ``sd1``, so that one turns on on the edge that turns the other off, and S2a and S2b overlap their S1 on both edges. This is the switching order of the changes to the plan, which replaced the first form of this fix (S1a and S1b on the same edge of ``ssc``). The deck's same-edge mode drives both S1 from ``ssc`` through equal delays, as ``sd1`` does, so its figures hold for the order now in the plan. In the deck this moves the period by 0.001 % at 0.3 ns of S2 overlap, and by less than 0.001 % with S1a 0.2 ns late inside that overlap. What remains is the on-time error of each S1 (turn-off minus turn-on delay from ``sd1``), which moves the period by 3.2 d per switch (+1.03 % at 0.1 ns on S1a alone). A gap between S2 off and S1 on costs about 0.8 % per ns. The switches and the latch are not built yet.
     - The ideal-element deck for the rule. The change of S1 on-time over 1.35 to 1.65 V and -40 to 125 C on the switch drivers (the comparator and switch step), then the supply-shift and drift rows.
   * - The pair offset, mirror error, trim error, drift and supply-shift rows have only a max, so a signed figure of -2 mV or -4 % would meet them. Printing magnitudes instead makes the spread of a figure with a mean near zero read 0.60 of its true sigma.
     - Medium
     - ``signoff`` fails a figure that meets a lone max only by being negative. The pair and mirror benches print magnitudes for the gated rows (``offset_mv``, ``error_pct``) and separate signed figures for the mismatch spread (``offset_signed_mv``, ``error_signed_pct``). The spread rows of the locked limits read the magnitudes, so the datasheet must take its sigma from the signed figures.
     - ``tests/test_benches.py``, signed 1 mV case.
   * - The phase margin row is meant to cover the supply dependence of the internal bias, but the loop bench holds only the OTAs and the comparator inputs. A current of about (vdd - Vgs)/R rises from 0.95/R at tt and 1.5 V to 1.5/R at ff and 1.65 V with resistors 20 % low, 1.58 times. With gm of the input pair following I and gm of the second stage following sqrt(I), unity gain moves 1.26 times closer to the second pole, and in a two-pole estimate 55 deg at nominal bias becomes 48.7 deg (51.9 deg if the input pair is in moderate inversion, gm following I to the power 0.75).
     - Medium
     - Each OTA carries its own constant-gm reference set by a ``res_high_po`` resistor, so the loop bench holds the bias generator at the same supply, temperature and corner by construction.
     - The phase-margin row of the oscillator configurations, met on the extracted OTAs, loaded by the extracted comparators, at 59.4 deg worst in the short form (``signoff run signoff/vaf_osc.toml``).
   * - No row runs the lowest-alpha code. The fine trim spans 0.886 to 1.135 of the typical frequency (alpha 0.264 to 0.236), and four ranges 17.4 % apart reach 0.70 to 1.45. RC 30 % high then trims near alpha 0.248 and RC 23 % low near 0.253, but RC 4 to 5 % high reaches 32 MHz at alpha 0.236 to 0.237 in one range or 0.254 to 0.255 in the next, and a trim at 27 C and 1.5 V may keep the first. The peak of ``vosca`` there is 0.629 vdd against 0.669 and 0.685 vdd, 54 and 76 mV lower at 1.35 V, so a comparator whose tail needs 180 mV passes every row at the searched codes, yet has only the plan's 160 mV at the lowest code, where its delay runs away.
     - Medium
     - The crossings force the lowest-alpha code in each range at ss, -40 C and 1.35 V, and fail when the period departs from the solver's value for that code. The crossings run is not built yet.
     - That crossing run (the crossings step).

The switching-order change (see the changes to the plan) went through a fault hunt of its own, by a reader who had only the specification, the plan with the change and the overlap deck. It reproduced the deck's figures and confirmed that a skew between S1a and S1b does nothing (-0.0003 % for 0.2 ns) and that S2 overlap stays harmless with real S1 devices (-0.014 % at 0.3 ns). It then replaced S1a by a 24/0.35 ``nfet_01v8_lvt`` and S1b by a 56/0.35 ``pfet_01v8_lvt`` T-switch, with ideal elements elsewhere, and found the three faults below.

.. list-table::
   :header-rows: 1
   :widths: 34 8 34 24

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - The on-time error of a real S1 is set by the channel charge it injects into the node between R1 and R2 at turn-off, not by its gate edge. At tt and 1.5 V the errors were 0.44 to 0.49 ns (S1a) and 0.79 to 1.04 ns (S1b) over -40 to 125 C, a change of 58 and 248 ps against the 20 ps line, and the oscillator spanned 2.07 % in frequency from the switches alone (2.65 % at ss). Over 1.35 to 1.65 V it moved -0.68 % and +0.60 %.
     - High
     - The 20 ps line stands and is held by a device-level on-time bench of each S1, with its extracted node capacitance and real T-switch, over temperature, supply and process. The levers (S1 size against its resistance, the T-switch shunt, a deliberate node capacitance, the impedance of R1 and R2) are for the switch step. No fix was found that works in every case yet, so the case is open.
     - The on-time bench with a limit per switch, and the drift and supply rows on the schematic with real switches (the comparator and switch step).
   * - The change's sharp-edge rule has the wrong form and corner. For a linear ramp the on-time change is 2.5 times the 10 to 90 % edge time times the change of the switching threshold as a share of the supply, and a two-stage buffer at ss and 1.35 V into 300 fF is slowest hot (129 to 199 ps fall from -40 to 125 C). Sharper edges do not help, because injection dominates: 10 ps edges gave a 3.73 % span.
     - Medium
     - The edge rule no longer controls this term; the on-time bench does. Any edge check that stays is made at ss, 125 C and 1.35 V.
     - A buffer edge run at ss, -40 and 125 C and 1.35 V with the extracted load (the comparator and switch step).
   * - Real switches move the absolute period. With 100 ps edges the ideal deck gives 31.42 ns, real S1 devices 36.79 ns (+17 %) and 41.94 ns (+34 %) with 20 fF on each node between R1 and R2. At the slow passive corner that is 0.66 and 0.58 of 32 MHz, below the 0.70 floor of the trim coverage.
     - Medium
     - The sizing solver takes the S1 on-time error into account when it centres the period, and the coarse range is derived again from a schematic run with real switches.
     - A trim-coverage run at the slow passive corner with real switches (the whole-schematic step).

The first drawn comparators (``comp_nin`` and ``comp_pin``, see the comparator notes) were
run through the design review's comparator common-mode case, and six faults turned up on
the way; the ``o1`` clamp of ``comp_nin``, the recovery rows and the 125 C corners of the
comparator configuration added five more, the oscillator's crossing corners, the first
mismatch run and the folded ``comp_pin`` options three more, and the wiring of the ``comp_nin``
clamp one more. Both cells stay in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 34 8 34 24

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - Comparator common-mode case, extracted, ss, fs and sf at -40 C and 1.35 V, thresholds
       over 0.45 to 0.75 vdd (``comp_pin`` 0.25 to 0.55 vdd): ``comp_nin`` takes 4.74 to
       6.21 ns against its 4.6 ns row, ``comp_pin`` 6.75 to 7.81 ns against 3.6 ns. The delay
       moves less than 0.6 ns over the range, so the tails hold; the cells are slow
       everywhere.
     - High
     - ``comp_nin``: ``o1`` clamped near the second stage's trip; 4.38 ns at sf_cold and 0.75
       vdd, the worst of the range (``signoff run signoff/comparators.toml``). ``comp_pin``: none
       yet, 6.75 to 7.81 ns (``signoff sim`` runs of the comparator notes).
     - ``comp_delay_nin_cm`` and ``comp_delay_pin_cm`` of ``signoff/comparators.toml``.
   * - Extraction roughly doubles the schematic delay: 3.29 to 5.73 ns (``comp_nin``) and
       4.04 to 7.58 ns (``comp_pin``) at ss_cold and 1.35 V (the two runs of the comparator
       notes' results). ``o1`` carries 19 and 23 fF of
       wiring, against 17.8 fF of devices on ``o1`` of ``comp_nin`` by hand calculation.
     - High
     - Open. The assembler's gathered spines shortened the tracks (``o1`` of ``comp_pin``
       from 41 to 23 fF in Magic extractions of the layout before and after), not enough.
     - The same rows, extracted.
   * - ``comp_nin`` with MH2 at 0.42/1 failed its first decision when the inputs sat on the
       wrong side during reset: MH2 could not hold ``o1`` against the whole tail current.
     - Medium
     - MH2 is 2/1.
     - ``comp_reset``, whose bench starts with the inputs on the wrong side.
   * - With a stronger second-stage current source, ``comp_pin`` at 125 C and the low end of
       its window slowed down: ``o1`` could not rise far enough above MN6's trip against it.
     - Medium
     - MP7 is 24/2 in a row of its own, from ``bp``.
     - ``comp_delay_pin`` at ff_hot and the low end of the window.
   * - The constant-gm reference follows its resistor: at -40 C and 1.35 V the ``comp_pin``
       tail carries 5.4 to 5.8 uA with resistors high and 7.6 to 8.2 uA with them low over ss, fs
       and sf (a scratch operating-point run), and the slow corner
       of the short form (ss, res high) is also the slowest comparator.
     - Low
     - None needed for the bias; the delay rows run at that corner.
     - ``comp_delay_pin`` at ss_cold.
   * - At fs, 125 C and 1.65 V the second stage of ``comp_nin`` is close to tripping at rest:
       MP6 (4/0.35) leaks 1.9 uA per finger at 0.06 V of Vsg (an operating point), so with MN7
       at 10/2 ``o2`` rested near 0.9 V and ``out`` came back 16 ns after the node.
     - High
     - MN7 is 16/2, and the clamp holds MP6 at half of its current; MP6 at L = 0.5 um cut the
       leakage but missed the delay row (5.1 ns).
     - ``comp_recovery_nin`` and ``comp_delay_nin`` at fs_hot and ff_hot.
   * - No row held the comparators' return: ``comp_pin`` brings ``out`` back 18 to 21 ns
       after its node turns (the extracted run of the comparator notes), while the other
       comparator decides about 10 ns later.
     - High
     - None yet for ``comp_pin`` (MP7 carries 6/22 of the tail).
     - ``comp_recovery_nin`` and ``comp_recovery_pin``.
   * - The comparator configuration had no 125 C corner on fs or sf. ``comp_pin`` at fs, 125 C,
       1.35 V and 0.299 vdd rests in the decided state, on the schematic too: its pair's drains
       sit within 80 mV of its tail, against the NMOS mirror's Vgs (an operating point of the
       schematic).
     - High
     - Open. A PMOS pair with its n-well on its source, which the delay share wants, makes it
       worse (comparator notes).
     - fs_hot and sf_hot in ``signoff/comparators.toml``; ``comp_delay_pin`` there.
   * - The comp bench read an ``out`` that was already low as no value, voiding the corner's
       other figures, and a comparator that had not decided when its node turned as recovered.
     - Medium
     - Both now read past their rows (27 ns and more than 20 ns).
     - ``tests/test_benches.py``, the comp bench on an early and a stuck ideal comparator.
   * - With the comparators in the oscillator configuration, its crossing corners (ff and fs at
       125 C with the resistors high) brought ``comp_nin`` back 16.5 ns after its node at
       1.65 V, against its 10 ns recovery row: with the bias weak and MP6 leaking, the clamp's
       replica error leaves MP6 near MN7's current and ``o2`` near the inverter's trip. The
       comparator configuration had run 125 C only with the resistors low.
     - High
     - MF cut to one finger: 13.05 ns, still missed; MPR at three fingers, a stronger MP8 or
       a weaker MN8 met it only with the delay over 4.6 ns. Then the next row's fix, MF back
       at two fingers, MP8 at two and MN5 at 11 units: 8.76 ns at ff_hot_rc_high and 1.65 V,
       with every delay row met (``signoff run signoff/comparators.toml``, comparator notes).
     - ``ff_hot_rc_high`` and ``fs_hot_rc_high`` in ``signoff/comparators.toml``,
       ``comp_recovery_nin`` there.
   * - In the extracted ``comp_nin``, ``c`` and ``o2`` ran on neighbouring tracks (MNR beside
       MN7 in the tail row) and coupled by about 9 fF, which held the clamp on while ``o2`` fell:
       with that capacitance moved to ground in a copy of the extracted netlist, the recovery
       at 125 C with the resistors high fell from 12.7 to 10.7 ns.
     - High
     - MN7 in a row of its own, and the cascode MPC between MPR and ``c``: 1.79 fF left
       (``signoff extract signoff/comparators.toml`` on the drawn cell).
     - ``comp_recovery_nin`` at ``ff_hot_rc_high`` and ``fs_hot_rc_high``.
   * - Mismatch moves the comparator delay by its input offset over the ramp's slope: over 30
       samples at tt and 1.5 V (extracted) ``comp_nin`` takes 2.80 to 4.31 ns (sigma 0.26 ns)
       against 3.5 ns nominal, and the two cells draw 42.1 to 55.0 uA against 49.0 uA. At
       sf_cold and 1.35 V, 7 of 30 samples take more than 4.6 ns (up to 5.42 ns); at
       ff_hot_rc_high and 1.65 V, 5 of 30 come back after more than 10 ns (up to 11.81 ns).
       The delay, recovery and supply rows hold the nominal cells only.
     - High
     - Open: no row runs samples yet.
     - ``signoff sim signoff/comparators.toml comp --samples 30`` at tt, sf_cold and
       ff_hot_rc_high (comparator notes, mismatch).
   * - In the folded first stages tried for ``comp_pin`` (schematic, comparator notes), the
       clamp's replica MPR works at 0.13 to 0.18 V of Vsd at fs and ff, 125 C, against 1 V on
       MP6, and carries half as much per finger, so ``o1`` rests where MP6 matches MN7 and
       ``out`` falls before the crossing.
     - High
     - Not drawn. The fully differential fold, whose ``o1`` rises to ``vdd`` when the clamp lets
       go as in ``comp_nin``, decides at every case run, with MF at 1/1 (which at sf, -40 C
       and 1.35 V cannot sink the tail current, so ``o1`` rests at 0.9 V and the delay grows
       by 0.55 ns) and with MF at one finger of 1/0.35.
     - ``comp_delay_pin`` at fs_hot and ff_hot in ``signoff/comparators.toml``.
   * - The replica clamp tried in ``comp_pin`` drives its gate node with 0.45 uA. After a
       jump of the inputs, the loop took more than 10 ns to settle and ``out`` fell early.
     - Medium
     - Not drawn; a clamp for ``comp_pin`` needs its gate node driven harder or a fixed bias.
     - ``comp_reset``, whose inputs jump while ``en`` is low.

A random draw of eight layout mutations on the built cells (seed 90417) left two that passed
every check in CI. Both leave a matched group whose units are no longer drawn alike.

.. list-table::
   :header-rows: 1
   :widths: 34 8 34 24

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - One of the three drain ``licon`` cuts removed from one B unit of ``comp_pin``'s
       ``nbias`` (fingers 9 and 10), and two of the four ``via3`` cuts removed from one B
       plate of ``caparray_1to2_u2``. The structure check, DRC, LVS, extraction with
       capacitance only and the array's bench all passed.
     - Medium
     - The structure check compares the units of each matched group on diffusion, poly and
       ``licon1`` (MiM units on ``capm`` and ``via3``), each relative to its own corner with
       mirror images allowed, and names every unit that differs with its layers. Routing
       layers may differ.
     - The faults ``drain_cut_removed`` (a mirror primitive) and ``via3_removed`` in
       ``signoff/primitives.toml``, both caught in ``signoff run signoff/primitives.toml``,
       and ``tests/test_structure.py``. The ``comp_pin`` mutation itself, applied to a copy
       of the built GDS, reads ``comp_pin/nbias: unit B3 at (25.095, 14.695) um differs from
       unit B1 on licon1``.

Measurements of the primitives in copies of the repository, and a random draw of eight layout
mutations (seven caught), found five defects in the matched primitives.

.. list-table::
   :header-rows: 1
   :widths: 34 8 34 24

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - Every ``licon`` and ``mcon`` cut removed from the left strip of every guard ring
       (``mirror_n_r1_l1`` keeps none of its 14 ``licon`` cuts there, ``ring_n_30x20`` 2 of
       58). With the ``ring_contacts_removed`` patch applied to a copy, DRC, LVS and
       extraction pass (``signoff run signoff/primitives.toml --only drc,lvs,pex``), and the
       structure check did not look at tap contacts, though a ring without contacts does not
       hold the substrate or well.
     - High
     - The structure check takes every tap of every described cell, the ring cells
       included, as a closed ring and needs a ``licon1`` on the tap and an ``mcon`` from its
       ``li1`` to ``met1`` at least every 1 um along each of its four sides, counted from the
       corners.
     - The fault ``ring_contacts_removed`` in ``signoff/primitives.toml``, caught in
       ``signoff run signoff/primitives.toml``, and ``tests/test_structure.py``.
   * - The mirror error grew with current: 0.19, 0.30, 0.44 and 0.66 % at 2.5, 5, 10 and
       20 uA per unit in ``mirror_p_r2_l0p5`` at tt, 0.77 % at -40 C (``signoff sim
       signoff/primitives.toml mirror --corner tt`` on the drain-centred units), against the
       0.5 % row that the bench had held only at 5 uA. In the extracted netlist a source region
       shared by two units carried two fingers' current through its contacts and one beside a
       row-end dummy carried one. In the pair, member A owned both row-end units.
     - High
     - Units are two fingers around a source of their own, with an off gate between units
       of different members, so that no finger shares its source region. Pairs take a
       multiple of four units per device in an order that gives each member one row end
       (ABBABAAB for four), and the cells with two units became four units of half the width.
       The mirror error is 0.038 % at tt, worst of all cells and currents.
     - ``mirror_error`` in ``signoff run signoff/primitives.toml``, at 2.5, 5, 10 and 20 uA per
       unit, with each current printed beside its figure.
   * - Extracted ``pair_n_w24_l1`` had 11.1 fF on ``outa`` against 8.9 fF on ``outb``, 11.9
       against 14.5 fF on the inputs, and 5.5 against 2.4 fF from the outputs to ``tail``
       (``benches/pair_caps.py`` on the extracted netlists of the earlier pairs),
       because ``outb`` and ``ina`` ran nearest the row and the other member's stubs crossed
       them. All six pairs showed it, and no check looked at it.
     - Medium
     - The output tracks and the input tracks change places at the row's centre, the net
       that crosses on met3 is balanced by a met3 tab on the other, and the pair bench reads
       the largest difference from the extracted netlist: 1.11 % against the project's own
       2 % row.
     - ``pair_capacitance_imbalance`` in ``signoff/primitives.design.toml``, and
       ``tests/test_pair_caps.py`` for the reading.
   * - The ``met4`` bar of group B of a MiM array drawn one pitch longer. The structure check,
       DRC and LVS passed, and the capacitor bench failed only ``caparray_1to2_u2`` at ff and
       sf with RC low (0.550 % against 0.5 %). The other three arrays rose from 0.024 to 0.053 %
       to 0.114 to 0.365 % and passed (``signoff sim signoff/primitives.toml caparray`` at each
       corner with the ``mim_bar_longer`` patch applied to a copy).
     - Medium
     - The structure check takes the capacitance of each member's top-plate wiring outside
       its plates from area and edges, as a share of its plates at the low capacitance corner,
       and fails when members differ by more than 0.08 %. The built arrays differ by 0.009 to
       0.024 %, and the longer bar reads 0.128 to 0.455 %.
     - The fault ``mim_bar_longer`` in ``signoff/primitives.toml``, caught in
       ``signoff run signoff/primitives.toml``, and ``tests/test_structure.py``, which
       lengthens the bar in each of the four built arrays.
   * - ``pair_offset_sigma`` and ``mirror_error_sigma`` read "30 of 30 runs gave no value",
       because each run printed six figures under one name. The primitives notes put the pair
       sigma at 1.3 to 1.8 times the Pelgrom estimate and blamed the current factor, which
       the kit's models do not vary.
     - Low
     - Each run prints the worst magnitude once and every cell's signed figure under its own
       name. Over 100 samples the pairs' sigma is 0.73 to 1.11 of A sqrt(2)/sqrt(WL).
     - The stretch rows in ``signoff run signoff/primitives.toml``, and the primitives notes,
       Mismatch.
   * - ``ota_nin`` at fs, 125 C and 1.35 V: MP4 had 0.099 V of Vsd against 0.088 V of Vdsat,
       carried 3.8 % less than MP3, and the input offset moved by 1.41 mV from -40 to 125 C,
       about 1 % of frequency against the drift budget's 0.3 % line for the OTAs. The OTA notes
       had left the cause open.
     - High
     - The cause is ``o1`` sitting above ``d1`` at fs and 125 C. MP6 (24/1) ran at 3.55 times
       the mirror's current density, whose step in gate voltage fell short of the drop on R4,
       and at four thermal voltages of Vsd that difference unbalances the mirror by percents.
       MP6 is now 18.6/1, which puts ``o1`` on ``d1``, and the largest change is 0.23 % of
       frequency (``signoff run signoff/vaf_osc_full.toml --only spec``). The mirror and the
       pair keep their sizes. In schematic trials that were not kept, a narrower mirror (8/1
       with MP6 6/1) raised the mirror's gate voltage at sf and -40 C as well and left the pair
       too little drain voltage at the top of the reference range, and longer input pairs with
       narrower mirrors met the line but raised the offset sigma by 10 to 20 %.
     - ``ota_nin_offset_change`` in ``signoff/vaf_osc.design.toml`` (all three oscillator
       configurations), the fault ``ota_nin_r4_left_out``, ``tests/test_offset_bench.py``,
       and the OTA notes, Results.
   * - ``ota_pin`` at fs, 125 C, 1.35 V and the lowest reference: MP2 had 0.173 V of Vsd against
       0.117 V of Vdsat, the gain fell to 59 dB, and the offset moved from 0.82 to 2.31 mV over
       temperature. The notes gave gain and offset at mid-window only.
     - High
     - ``o1`` sat above ``d1``, because MN6 (8/0.5) had neither the mirror's length nor its
       density step, so MP2 had less drain voltage than MP1. MN6 is now 14/1, which lowers
       ``o1`` onto ``d1``. At that corner, with typical passives, the gain rose from 57.2 to
       62.8 dB (``python -m lugworm.ota_char char build/ota`` on both sets of cells), and the
       largest offset change over all passive corners is 0.09 % of frequency. In a schematic
       trial that was not kept, halving R3 and R4 as well met the line with more room but
       raised the offset sigma by about 15 %, and it was not taken. The OTA notes now give gain
       and offset at both window ends.
     - ``ota_pin_offset_change`` in ``signoff/vaf_osc.design.toml``, and
       ``python -m lugworm.ota_char char``, which reports both window ends.
   * - The loop bench fed ``inp`` from an ideal source. Through 100 kOhm, the source the trim
       tree will present, the extracted margin of ``ota_nin`` at ff, 27 C and 1.65 V fell from
       57.39 to 50.82 deg.
     - High
     - Each reference node carries 0.5 pF of MiM to its nearer rail, and the loop bench
       probes each window end at the least and the largest source that the planned string
       and tree present (``python -m lugworm.sizing.budgets source``). Swept from 0 to the
       largest, the margin dips by about 1 deg near 20 kOhm, below any source the tree can
       present, and rises above it. The capacitor and the resistance range are in the
       changes to the plan, Reference source and decoupling.
     - The phase-margin row in all three oscillator configurations, the sweep in the changes
       to the plan, and ``tests/test_budgets.py`` for the source budget.
   * - The plan change above first put the loop bench at the largest source alone. With the
       capacitor the margin rises with the source above about 50 kOhm, so the largest is the
       kindest case: at ff_rc_low it read 0.98 deg (``ota_pin``) and 0.86 deg (``ota_nin``)
       above the least source of each side.
     - Medium
     - The bench probes both the least and the largest source of each side, and the plan
       asks for the sweep again when a tree of lower resistance or a smaller capacitor is
       chosen.
     - The phase-margin row, on the least-source loops.
   * - The plan's 3 mV leakage line, applied to a reference node, allows 1.96 % of frequency
       at 1.35 V. The tree as planned leaks -47.8 uV into ``inp`` at sf, 125 C and 1.35 V
       (0.031 %), but the rule would pass a far worse one.
     - Low
     - The reference nodes get a line of their own, 0.3 mV (0.2 % of frequency) at fs and
       125 C, in the changes to the plan.
     - A leakage run of the built tree (the trim step).
   * - A reference capacitor that starts discharged (a string gated by ``en``, or a search
       chained with ``uic``) kicks ``vcb`` by about 0.18 V and settles with up to 0.28 us.
       By hand the start-up still ends near 12 us against 20 us.
     - Low
     - The plan asks the start-up bench to begin from discharged references when the string
       is gated, and the searches to chain with ``.ic`` only.
     - The start-up and trimmed-frequency benches (the whole-schematic step).
   * - The 485 kOhm source puts about 90 uV rms of kT/C noise on ``vrefb``, which reaches
       ``vc`` above 1/(2 pi Rint Cint) and moves the threshold by about 2.6 ps per side.
     - Low
     - None for the binding rows.
     - The jitter bench, a stretch row, keeps the string and tree as devices.
