Design review
=============

The plan of Valgap was reviewed by reading it against the specification before any circuit
was drawn, and a second reading later added three cases on modes and start-up. Each case was
worked by hand. The table keeps every case that held, with the fix that the design carries
and the bench and row (or the one-off run) that shows the fix at work. Row names are those of
``signoff/valgap.toml`` and the limits file that it includes.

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
     - ``temperature`` bench at every corner, row ``tc_box``. The model's NF(T) term waits for
       the model bench (pending).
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
     - None yet. Feeding the switch gates from a quiet rail is an open item, and the stretch
       row psrr_100k is met at code 16.
     - ``supply_rejection`` at code 31 (``make sweeps``), recorded in the design notes
