Design notes
============

These notes keep the one-off runs that the review table points to, and every design failure
met while the first transistor cut was brought up, with its cause and its fix. Figures come
from the schematic (kit models, junction areas on every MOS, estimated wire loads) unless a
line says otherwise.

Operating point
---------------

The table holds the operating point at code 16 from the ``.op`` of the ``dc`` bench (whole
macro with the harness loads), run with ``signoff sim signoff/valgap.toml dc --corner``
at each locked corner.

.. list-table::
   :header-rows: 1

   * - Node
     - typical
     - slow_cold
     - fast_hot
   * - VREF (V)
     - 1.1990
     - 1.2044
     - 1.1918
   * - VB (V)
     - 1.0399
     - 1.0446
     - 1.0338
   * - PG (V)
     - 2.207
     - 1.876
     - 2.526
   * - D1 (V)
     - 1.965
     - 1.735
     - 2.132
   * - C2 (V)
     - 0.888
     - 0.988
     - 0.765
   * - VCASN (V)
     - 2.127
     - 2.280
     - 1.960
   * - PCAS (V)
     - 0.829
     - 0.353
     - 1.329

Offset gain of the error loop
-----------------------------

A 0 V source was placed in series with the gate of the amplifier's C1-side input device in a
scratch copy of ``valgap_core`` at typical, and the whole macro was solved by ``.op`` with
the source at 0, plus and minus 0.5 mV and plus and minus 2 mV (reltol 1e-7). ngspice's
``.tf`` stopped with a segmentation fault on this netlist, so the gain is taken from these
operating points.

.. list-table::
   :header-rows: 1

   * - Offset at the input
     - VBG change
     - Gain
   * - +0.5 mV
     - -0.29 mV
     - 0.58
   * - -0.5 mV
     - +0.38 mV
     - 0.76
   * - +2 mV
     - -0.77 mV
     - 0.38
   * - -2 mV
     - +2.45 mV
     - 1.22

The gain is well under the 3.1 that the plan assumed, and it is not linear even at 0.5 mV.
The current imbalance that an offset asks for is absorbed at D1, the high-impedance node
between the mirror and the cascode, and D1 soon moves far enough to take the mirror or the
cascode out of saturation. The mismatch run of the ``dc`` bench (row ``vref_sigma``)
therefore carries the amplifier's and the cascodes' share directly, and the offset budget is
judged by that row rather than by this gain.

Trim switch on-resistance
-------------------------

The voltage across the closed trim switches was read from ``.op`` of the whole macro, in a
scratch deck with the harness loads run once at each corner, and compared with the drop
across R2. The ohm figures scale the share by the typical rppd unit of
2639 ohm.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 16 (SW4 closed)
     - Code 31 (all closed)
   * - typical, 3.3 V
     - 0.038% (4.3 ohm)
     - 0.201% (21.2 ohm)
   * - slow_cold, 3.0 V
     - 0.033%
     - 0.174%
   * - fast_hot, 3.6 V
     - 0.045%
     - 0.238%

The plan's bound of 0.2% of R2 at slow_cold and 3.0 V holds at code 31. At typical and at
fast_hot, code 31 lies slightly above it, because the switches lose mobility when hot and
the rppd best case shortens R2. At code 16, the code that the TC and rejection rows are
judged at, the share is under 0.05% at every corner.

The ``temperature`` and ``supply_rejection`` benches were then run once at code 31 (``make
sweeps``, which calls ``signoff sim`` with ``--at code=31``). Code 16 figures are from the
CI configuration.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
     - fast_hot
   * - box TC at code 31 (ppm/C)
     - 99.4
     - 121.5
     - 75.9
   * - DC rejection at code 31 (dB)
     - 98.7
     - 92.4
     - 63.8
   * - rejection at 100 kHz, code 31 (dB)
     - 28.3
     - 31.5
     - 25.2
   * - rejection at 100 kHz, code 16 (dB)
     - 42.4
     - 45.7
     - 38.7

The box TC at code 31 is the tilt that a PTAT trim gives by design. Code 31 puts VREF about
40 mV above its zero-TC value, which is worth about 110 ppm/C, so the switches' share cannot
be read from these runs. The rejection at 100 kHz falls by about 14 dB at code 31. Every
closed switch has its gate at VDDA through its level shifter, so the gate capacitance of the
five 360 um switches couples VDDA into R2. The stretch row psrr_100k (30 dB) is met at code
16 but not at code 31 on typical and fast_hot. Gates fed from a quiet rail would remove the
path, and that change is listed as an open item.

Corner crossings
----------------

The whole-macro benches that exercise each block were run once outside CI at the crossings
of the specification's ranges: slow_cold at 3.6 V and fast_hot at 3.0 V (``signoff sim``
with ``--at vdd``), and the transistor corners against the opposite passive corners (ss with
res and cap bcs, ff with res and cap wcs, each with its own hbt corner and temperature, from
the ``.lib`` lines of a copied deck). No bench stopped and no row was missed, except
iptat_typical, which holds at typical only.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_cold, 3.6 V
     - fast_hot, 3.0 V
     - ss, res and cap bcs
     - ff, res and cap wcs
   * - VREF (V)
     - 1.2044
     - 1.1919
     - 1.2090
     - 1.1856
   * - IPTAT (uA)
     - 4.10
     - 6.37
     - 4.84
     - 5.32
   * - supply current (uA)
     - 59.1
     - 66.3
     - 60.8
     - 63.6
   * - settle after the 10 us ramp (%)
     - 0.126
     - 0.0001
     - 0.0001
     - 0.012
   * - largest Vce (V)
     - 1.020
     - 0.741
     - 1.005
     - 0.728
   * - error loop phase margin (deg)
     - 76.4
     - 63.0
     - 54.0
     - 77.5
   * - buffer phase margin (deg)
     - 68.2
     - 58.7
     - 57.6
     - 72.2

The largest Vce passes the 1.0 V design target by 20 mV at slow_cold and 3.6 V, and stays
under the 1.2 V limit. The noise bench, whose row holds at typical only, was also run at the
other two corners: 49.8 uVrms at slow_cold and 67.3 uVrms at fast_hot.

Start-up over mismatch
----------------------

The ``startup`` bench was run once outside CI over 30 fixed-seed mismatch samples at typical
(``signoff sim signoff/valgap.toml startup --corner typical --samples 30``). Every sample
started from the 10 us ramp and after the EN toggle. VREF just before EN fell lay from
1.1804 to 1.2226 V, the settle figure was at most 0.032%, and the largest collector-emitter
voltage was 0.912 V. The samples cover both signs of amplifier offset.

VREF mismatch
-------------

The ``dc`` bench gives a sigma of 9.10 mV over its 30 samples at typical, against 10 mV. The
npn13G2 saturation currents alone account for about 6.6 mV: with 10% sigma on each unit,
16 and 128 units, a PTAT gain of 7.4 and the divider's 1.153, the error of VBG is
1.153 VT (7.4 d1 - 8.4 d2), where d1 and d2 are the relative errors of the two groups. Three
scratch variants were run over the same 30 samples to find the rest: cascodes of 8u/12u gave
8.78 mV, the amplifier pair at 32u/8u on top of that 8.78 mV, and R1 and R2 units of 2u/20u
on top of both 8.87 mV. None of them moved the figure by more than the spread between such
runs, so the remaining 5 to 6 mV is not yet traced to a device group, and the margin to the
limit stays small.

The same 30 samples were also run at the other corners (``signoff sim signoff/valgap.toml dc
--corner slow_cold``, and likewise fast_hot). They give 8.10 mV at slow_cold and 10.20 mV at
fast_hot. The row holds at typical only, but the fast_hot figure shows that the thin margin
at typical is real.

Noise
-----

The ``noise`` bench gives 57.4 uVrms at typical against 80 uVrms. The density falls as 1/f
from 5 uV/rtHz at 10 Hz to about 200 nV/rtHz at 10 kHz, so flicker noise sets the figure.
One scratch ``.noise`` run with a summary for every noise source ranked R2 and R1 (rppd,
which the kit models with flicker noise) first, then the PMOS mirror, then the filter's
rhigh segments. Its per-source figures were not reconciled with the total, so the ranking
only guides the next noise work (wider R1 and R2 units and a larger mirror). The run also
shows that the poly resistors make noise in ``.noise``.

Array dummies
-------------

The plan places dummies around the 12 by 12 npn13G2 array. They carry no current, so the
schematic leaves them out, and they come with the drawn core.

Design failures
---------------

Floating collectors in power-down
   With PD asserted the cascodes and their bleeds are off, so C1 and C2 have no DC path. The
   input pair's gate capacitance to its well lifts them as VDDA moves, and Q2 reached
   1.198 V collector-emitter in the ``startup`` bench at typical. A small PMOS from each
   collector to VSS with its gate on VCASN now clamps the collectors near one threshold while
   VCASN is low. In operation its gate sits 1.2 V above its source, so it is off. The same
   run then gave 0.899 V.

Simulator stall at zero collector current
   With VDDD absent the core carries no current, and ngspice stopped the ``no_vddd`` bench at
   typical with a time step too small in an npn13G2, 7.2 us into the ramp. The kit's self-heating network was the cause,
   so every unit now has ``selft=0``. A unit dissipates under 0.5 uW in operation, which warms
   it by under 10 mK through the card's thermal resistance, so the figures do not move.

Level shifter stack
   The first pull-up of the level shifter was a stack of seven long PMOS under a diode. When
   the latch flipped at EN falling, an inner node of the stack swung to -4.3 V and back in one
   step at slow_cold, and ngspice stopped 0.28 us after EN fell in ``dc``, ``startup`` and
   ``startup_slow``. One long PMOS under the diode replaced the stack. In an operating-point testbench of the
   shifter alone it draws up to 14 nA from VDDA with IN high (fast_hot) and still holds OUT low and OUTB high with VDDD at
   0 V at every corner and at the crossings.

Operating point in the wrong state
   The ``dc`` bench first solved its ``.op`` with EN at 0 V, the value of its PWL source at
   time zero, so VREF read 4 nV. With EN high, four of 30 mismatch samples still converged to
   a state near 1.01 V. The bench now holds EN high at time zero, guides ``.op`` with
   ``.nodeset`` values of the conducting state, and checks the result against a restart from
   EN rising (row ``dc_against_transient``).

Trim sweep through the logic
   A ``.dc`` sweep of one code voltage, split into bits by behavioural sources with
   ``floor``, stalled in gmin stepping for over ten minutes. The ``trim`` bench now sets the
   code parameter, resets and solves ``.op`` once for each of the 32 codes.

IPTAT above its typical window
   With a 1:1 copy of the core's PMOS mirror, IPTAT was 5.29 uA in the ``function`` bench at
   typical against 4.75 to 5.25 uA, since the Q2 branch also carries the cascode bleed. The
   copy is now 0.95 of the mirror device (W = 7.6 um), which gives 5.03 uA.

Bias source of the testbenches
   The 2 uA IBIAS source first collapsed with VDDA through ``min`` and ``max``, and its
   corners stopped the solver on a ramp. A ``tanh`` collapse over about 0.2 V of headroom
   replaced it.

Output buffer
   In testbenches of the buffer alone (20 pF load, filter in front, three corners) it meets
   its phase margin with a plain Miller stage, but needs about 29 uA to slew 20 pF at
   1 V/us, against a budget of 26 uA. Its gain margin there is 5.5 dB at slow_cold, set by
   the mirror pole of the long first-stage loads. The input pair's gate capacitance kicks the
   filter node by about 0.2 V when the buffer turns on, and VREF then settles with the
   filter's time constant.

Testbench slips
   Three bench errors were met and mended before any figure was recorded. The ``startup``
   decks first put parameter expressions in braces inside ``.control``, where ngspice does
   not evaluate them, so the transient had no stop time. The ``noise`` bench named VDDA as
   its input source without an AC value, and ngspice refused the analysis. The VREF-off
   figure was a plain maximum that came out a few nV below zero, which would meet its limit
   only by its sign, so it is now the largest magnitude.
