Design review
=============

The plan of Valgap was reviewed by reading it against the specification before any circuit
was drawn, and a second reading later added three cases on modes and start-up. Each case was
worked by hand. The table keeps every case that held, with the fix that the design carries
and the bench and row (or the one-off run) that shows the fix at work. Row names are those of
``signoff/valgap.toml`` and the limits file that it includes.

Cases 4, 10 and 11 describe the first transistor cut. Its fixes (a VCASN hold level, PMOS
clamps on the collectors) were replaced in the revised core by the fixes of cases 14 and 15,
and the rows that cover them are unchanged.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The kit gives every npn13G2 instance a 10% sigma of Is, whatever its area. With Q2 as
       one instance and Q1 as eight, the sigma of VREF is near 25 mV against 10 mV.
     - serious
     - Q2 is 16 unit instances and Q1 is 128 (groups of eight in ``valgap_npn8``, no ``m=``).
     - ``dc`` bench, 30 fixed-seed samples at typical, row ``vref_sigma``
   * - 2
     - The card's TNF scales every Vbe, so the zero-TC base voltage is near 1.04 V. A VB
       centred on 1.09 V gives about 150 ppm/C.
     - serious
     - VB was set from a temperature sweep of the core to 1.040 V, and R4/R5 lifts VBG to
       1.2 V.
     - ``temperature`` bench at every corner, row ``tc_box``, and the ``model`` bench, whose
       PTAT term carries NF(T) from the card (row ``model_agreement``, 0.06 mV at worst).
   * - 3
     - R1 degenerates the pair, so offset and noise at the amplifier input reach VBG
       amplified, and the D1 node adds a pole-zero pair to the error loop.
     - serious
     - Amplifier pair and cascodes with large area, error loop compensated with D1 in place.
     - ``loop_stability`` at every corner, row ``loop_phase_margin``. The offset gain was
       measured once at typical and is recorded in the design notes.
   * - 4
     - With the core off, a cascode's source rises toward VCASN less one threshold and then
       further in subthreshold, so Vce passes 1.2 V before the core conducts, in power-down
       and on a ramp down.
     - serious
     - Collectors near 0.9 V, VCASN held at a replica level until release, a small matched
       bleed on each cascode, VCASN pulled low first in power-down, and a PMOS clamp on each
       collector that conducts only while VCASN is low.
     - ``startup`` and ``startup_slow`` at every corner, rows ``vce_startup`` and
       ``vce_slow_start``
   * - 5
     - A kick into VB alone cannot start the core, because the amplifier holds VB on the
       divider.
     - serious
     - The start-up pulls the amplifier's first-stage output (O2) low, so the amplifier itself
       raises VBG until a copy of the core current passes about 40% of its nominal value.
     - ``startup`` and ``startup_slow`` from the zero state, rows ``settle``, ``slow_start``
       and ``startup_vref``. 30 mismatch samples of ``startup`` at typical were run once and
       are recorded in the design notes.
   * - 6
     - Trim switch on-resistance moves with VDDA and temperature and enters the TC and
       rejection budgets.
     - minor
     - Switches of W = 360 um keep the on-resistance of all five under 0.2% of R2 at
       slow_cold.
     - One-off run at codes 16 and 31, and ``temperature`` and ``supply_rejection`` at
       code 31 on every corner (``make sweeps``), recorded in the design notes
   * - 7
     - PCAS had no driver, and seven level shifters were planned for six logic outputs.
     - minor
     - ``valgap_bias`` makes PCAS, and six level shifters are placed.
     - ``function`` with the IPTAT pin near 0 V and 1.5 V at every corner, rows ``iptat``
       and ``iptat_typical``
   * - 8
     - With VDDA up and VDDD at 0 V the level shifter's output is low. Shifting PD through it
       releases power-down, and the macro turns on at trim code 0.
     - serious
     - The logic drives PDB (active-high enable). The shifter's OUT is PDB and its OUTB is
       PD, and OUTB is held high by a weak stack gated by VDDD while VDDD is absent.
     - ``no_vddd`` bench at every corner, rows ``no_vddd_vref``, ``no_vddd_pd``,
       ``no_vddd_current`` and ``no_vddd_iptat``
   * - 9
     - A core that never starts from the supply ramp, or starts at a wrong level, passes the
       settle row, because settle compares two equal wrong values.
     - serious
     - Project rows on VREF itself after the ramp, while EN is low and after the restart.
     - ``startup`` and ``startup_slow``, rows ``startup_vref``, ``startup_off``,
       ``startup_restart``, ``slow_start_vref``, ``slow_start_off`` and
       ``slow_start_restart``
   * - 10
     - VCASN pulled to VSS until release turns the cascodes off, so the core current that
       must trigger release can never flow.
     - serious
     - VCASN is held at a replica level (a cascode replica over a subthreshold NMOS diode),
       high enough to pass the release current and low enough to keep zero-current
       collectors under 1.0 V.
     - ``startup`` and ``startup_slow``, rows ``settle``, ``slow_start`` and ``vce_startup``
   * - 11
     - In power-down the cascodes and bleeds are off, the collectors float, and the input
       pair's gate capacitance lifts them with VDDA. Q2 reached 1.198 V on the 10 us ramp
       down at typical.
     - serious
     - A PMOS clamp on each collector with its gate on VCASN (see design notes).
     - ``startup``, row ``vce_startup``
   * - 12
     - Every closed trim switch has its gate at VDDA, so its gate capacitance couples VDDA
       into R2. At code 31 the rejection at 100 kHz falls to 25.2 dB at fast_hot, 14 dB
       below code 16.
     - minor
     - Fixed in the revised core, see case 19.
     - ``supply_rejection`` at code 31 and every corner, row ``psrr_100k_code31``

Second round
------------

The first transistor cut was read as a reviewer reads one: its netlists, the bias points
that the ``dc`` bench prints over its 30 fixed-seed samples, its start-up waveforms at
slow_cold and fast_hot, and its loop-gain sweeps. The cases below were found there or while
the revised core was brought up. Each traces back to the plan, which was revised, and each
fix is in the revised circuit.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - D1 had no defined level. The amplifier sensed C1 and C2, so D1 floated between two
       balance conditions. Over the 30 ``dc`` samples at typical D1 lay from 1.19 to 3.02 V
       with PG at 2.21 V, and the mirror or a cascode left saturation in most samples.
     - serious
     - The amplifier's NMOS pair senses D1 against PG, RDP (540 kOhm) between them bounds
       the D1 stage's gain near 4, and the mirror is 24u/14u at an overdrive near 0.55 V.
     - ``dc`` at every corner and over 30 samples at typical, rows ``core_d1_level``,
       ``core_d1_level_mismatch``, ``core_saturation`` and ``core_saturation_mismatch``
   * - 14
     - The base-collector junctions were forward biased by 0.06 to 0.27 V, since the VCASN
       replica copied VB's nominal level (Q1's Vce 0.21 V at fast_hot).
     - serious
     - VCASN is a cascode replica standing on VBG, so the collectors sit at VBG, about
       0.1 to 0.19 V above VB, and follow VB from 0 V during a start.
     - ``dc`` at every corner, rows ``core_vcb_q1`` and ``core_vcb_q2``; rows
       ``vce_startup`` and ``vce_slow_start``
   * - 15
     - The collectors floated in power-down. C2 rested at -0.28 V at slow_cold, and EN
       rising kicked it to -0.8 V.
     - serious
     - NMOS pulls gated by PD hold C1 and C2 at VSS, and VCASN falls slowly through a weak
       pull, so it does not kick them below VSS.
     - ``startup`` and ``startup_slow`` at every corner, rows ``startup_collector_min`` and
       ``slow_start_collector_min``
   * - 16
     - The error loop's single voltage injection at VBG is not valid, since the amplifier's
       output impedance is comparable to the divider's above 100 kHz. It read a false 0 dB
       loop gain from 8 MHz up.
     - serious
     - A voltage and a current injection at VBG from two AC runs of one deck, combined by
       Middlebrook's formula in ``valgap/measure.py``. The buffer is broken at its feedback
       gate.
     - ``loop_stability`` and ``buffer_stability`` at every corner; tests of the combination
       on a loop behind known impedances in ``tests/test_measure.py``
   * - 17
     - The buffer's gain margin was 4.6 dB at slow_cold and no row judged gain margin.
     - serious
     - Input pair shortened to l = 4 um, tail and Miller capacitor doubled (see design
       notes). Gain margin rows on both loops.
     - rows ``loop_gain_margin`` and ``buffer_gain_margin`` at every corner, and the four
       crossings in the design notes
   * - 18
     - Noise was set by flicker of the 1 by 10 um rppd units and the small mirror
       (57.4 uVrms).
     - minor
     - R1, R2 and trim units of 3 um width, a larger and longer mirror, 8 uA a branch, RDP
       of 540 kOhm, long first-stage loads in the amplifier.
     - row ``noise``, stretch row ``noise_stretch`` (40 uVrms), ranking by variants in the
       design notes
   * - 19
     - Gates of closed trim switches at VDDA cost 14 dB of rejection at 100 kHz at code 31.
     - minor
     - The switch level shifters' output stages run from a filtered copy of VDDA
       (``valgap_gate_filter``, 1.9 MOhm and 10 pF).
     - ``supply_rejection`` at code 31 and every corner, row ``psrr_100k_code31``
   * - 20
     - With the NMOS pair, the PMOS loads put the amplifier's output on VDDA's side. A PMOS
       second stage with its Miller capacitor tied VBG to VDDA above the crossover, and the
       rejection at 100 kHz fell from about 40 to 19.5 dB.
     - serious
     - Both load currents are turned down to VSS, and the second stage is an NMOS with a
       PMOS source, so the Miller capacitor is referred to VSS.
     - ``supply_rejection`` at every corner, row ``psrr_100k``
   * - 21
     - With EN high and VDDA ramped to 0 V in 10 us, the mirror's gates drag PG, and the
       collectors through the cascodes, to -0.26 V.
     - minor
     - Capacitors from PG (1.5 pF) and D1 (1 pF) to VSS. The pair is sized so that a VDDA
       step moves D1 and PG alike.
     - rows ``startup_collector_min`` and ``psrr_100k``
   * - 22
     - Any slip in the Miller capacitor of the error amplifier must show in CI.
     - minor
     - A planted fault draws it at a tenth of its area.
     - ``[[fault]]`` in ``signoff/valgap.toml``, which must fail ``loop_phase_margin``
   * - 23
     - Every figure so far came from a schematic with estimated wire loads, while the
       specification is judged on the drawn and extracted core.
     - serious
     - ``scripts/draw_core.py`` draws the core from the kit's device cells, and
       ``signoff/valgap.toml`` simulates the extracted core in every row.
     - ``signoff/valgap_core.toml`` (drc, lvs, row ``core_vref`` at every corner), and every
       row of ``signoff/valgap.toml``
   * - 24
     - The kit's deck flags LU.b only for an N+ shape wholly out of reach of a tie, and its
       wide-metal checks missed two wide lines too close to each other in test layouts.
     - minor
     - The project's own check measures LU.b on every part of an N+ area and the wide-metal
       spacing between any two lines, and runs on the core in ``make layout``.
     - ``scripts/check_layout_rules.py`` in CI, ``tests/test_layout_rules.py`` with a broken
       and a kept layout for each rule
   * - 25
     - A slip in the drawn array, such as one Q1 unit's collector strapped to C2, must show in
       CI.
     - minor
     - A planted fault patches the layout script to draw that strap.
     - ``[[fault]]`` in ``signoff/valgap_core.toml``, which must fail ``lvs``


Third round
-----------

The third reading ran the drawn core and the whole macro through cases that CI never ran:
the core re-extracted with wire and via resistance, the kit's full DRC with density, the
array's ties and centroids measured from the GDS, 100 mismatch samples of ``dc``, loads of 10
to 100 pF, and EN pulses. Its cases keep the numbers that the review gave them, 18 to 31, in
a table of their own. Cases that belong to the curvature-corrected variant, the
one-temperature trim, the model in equations, the noise push or the whole drawn macro are
not built yet, and say so.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - Extracted with wire and via resistance, the first drawn core added 243 ohm to R1's arm
       and 249 ohm to R2's at code 16. VREF fell 11 mV, the box TC at fast_hot rose to
       54.4 ppm/C, and the step from code 15 to 16 was 3.8 steps.
     - serious
     - The core was redrawn inside a wiring budget (0.1% of each arm, a tenth of a code step
       for each closed switch with its wiring), with arrays of cuts, wide buses, the switches
       beside their segments and both arms wired with the same resistance per ohm. Both
       configurations extract the core with ``parasitics = "rc"``.
     - every row of ``signoff/valgap.toml`` on the RC-extracted core; row
       ``trim_step_spread`` at every corner; ``make core-figures`` (arm wiring, switch paths and
       bit weights, recorded in the design notes)
   * - 19
     - 64 active units lay more than 20 um from a contacted substrate tie. The kit's
       npn13G2 cell carries an uncontacted p+ ring, which both the kit's LU.b and the
       project's own check took for a tie.
     - serious
     - Every npn13G2 ring is contacted and strapped to VSS on Metal1, and the project's LU.b
       check counts only p+ with a contact and Metal1 that reaches a VSS label.
     - ``scripts/check_layout_rules.py`` in ``make layout``; ``tests/test_layout_rules.py``,
       whose layout of a bare kit npn13G2 cell must fail
   * - 20
     - Q2 was one contiguous 4 by 4 block, Metal3 covered 12 of 16 Q2 units but 36 of 128 Q1
       units, and the mirror and the pair had no dummies.
     - minor
     - Q2 sits at the centres of sixteen 3 by 3 tiles, every unit carries the same tracks,
       R2 is spread through R1, and the mirror and the pair have a dummy at each end.
     - row ``vref_sigma``; centroids, second moments and metal cover computed from the GDS
       by ``make core-figures`` (design notes)
   * - 21
     - The kit's full DRC with density finds 9 global minimum density violations, and no
       area is kept out of the chip's fill.
     - minor now, serious for the macro
     - Not built yet. The whole drawn macro carries its own symmetric fill. The core's density
       figures are recorded in the design notes.
     - the whole macro's analog configuration with ``density = true``, not built yet
   * - 22
     - VBG overshot to 1.5 to 1.6 V on every start. After EN was low for 1 us, VREF peaked
       at 1.306 V (typical) and 1.335 V (slow_cold).
     - serious
     - HOLD pulls the second-stage gate through a 0.75 uA limit, a follower holds that gate
       near its balance level while HOLD is high, the start-up sense has hysteresis in place
       of its capacitor, and a PMOS returns the filter's output toward VSS in power-down.
     - ``enable_cycle`` (EN low for 50 ns, 1 us, 3 us and 10 us), rows ``enable_overshoot``,
       ``enable_settle`` and ``enable_vbg_peak`` at every corner; planted fault
       ``hold_pull_unlimited``, which must fail ``enable_vbg_peak``
   * - 23
     - With 100 pF the buffer's phase margin was 39.0 degrees at fast_hot, and no maximum
       load was stated.
     - minor
     - The datasheet states 10 to 40 pF.
     - rows ``buffer_phase_margin_40p`` and ``buffer_gain_margin_40p`` at every corner
   * - 24
     - Sample 84 of 100 of ``dc`` at typical stopped with a time step too small at EN fall.
     - minor
     - The transient of ``dc`` starts from every supply at 0 V and checks the operating point
       against a start from EN rising, so no sample meets an EN fall, and ``trtol=1`` is gone.
     - ``make dc100`` (100 samples at typical, outside CI), recorded in the design notes
   * - 25
     - Noise was 51.5 uVrms at fast_hot, above the 40 uVrms goal.
     - minor
     - Not built yet. The noise push raises the branch current.
     - a noise row at every corner, with the noise push
   * - 26
     - The model took the Delta Vbe excess point by point, one offset from the run that it is
       compared with, and typed-in sizes and mismatch coefficients.
     - minor
     - Not built yet. The model in equations follows with the variant.
     - ``model`` bench rows and tests of the new terms, with the variant
   * - 27
     - The cascode bleeds' comment said a few hundred nA, while they run in triode at 0.64 to
       0.86 uA, 6 to 12% of the branch current.
     - minor
     - The comment and the design notes say what the bleeds carry and why their mismatch
       counts.
     - row ``vref_sigma``; the model's mismatch terms (bleed shift)
   * - 28
     - At 14 uA a branch the loop's gain margin falls to about 7.5 dB at fast_hot.
     - serious
     - Not built yet. The Miller capacitor and nulling resistor scale with the current in the
       noise push.
     - ``loop_gain_margin`` and ``loop_phase_margin``, with the noise push
   * - 29
     - At 14 uA a branch the cascodes run at 1.75 times the replica's density.
     - moderate
     - Not built yet. The cascodes widen with the current in the noise push.
     - ``core_vcb`` and ``core_saturation`` rows, with the noise push
   * - 30
     - A faster sense chattered on the 1 ms ramp, and a filter reset alone does not act on
       VBG.
     - serious
     - The limit is on VREF against its final value, and VBG is slowed and bounded while
       HOLD is high. The sense releases once, with hysteresis.
     - ``enable_cycle`` rows; VBG's and VREF's peaks printed by ``startup`` and
       ``startup_slow``; the 1 ms ramp at slow_cold in CI
   * - 31
     - A one-temperature trim cannot meet a 5 ppm/C row, since half a code step alone is up to
       4.7 ppm/C.
     - serious
     - Not built yet. The trim search aims at the design's own zero-TC VREF, with rows of
       12 ppm/C (base) and 8 ppm/C (variant).
     - ``trim_search`` rows in both configurations, with the variant
   * - 32
     - Restarts were judged against a still-settling VREF, and a voltage injection alone
       overstated the buffer's gain margin by up to 13.2 dB.
     - minor
     - Settled reference, a 100 us low; both injections at the buffer's break.
     - ``enable_cycle`` and ``buffer_stability`` rows
   * - 33
     - On the 1 ms ramp the RC-extracted core's self-heating went to NaN as the core started,
       and 2 of 65 runs at typical stopped. PD also rose once, up to 0.47 V, as the core started.
     - moderate
     - reltol 1e-5 in ``startup_slow``: none of the 65 stopped. The PD glitch is not traced.
     - ``startup_slow`` rows in CI; the 65-run family is not in CI
