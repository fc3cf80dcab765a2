Design notes
============

These notes keep the one-off runs that the review table points to, and every design failure
met while the first transistor cut was brought up, with its cause and its fix. Figures come
from the schematic (kit models, junction areas on every MOS, estimated wire loads) unless a
line says otherwise.

Operating point
---------------

The table holds the operating point at code 16 from a ``.op`` of the whole macro with the
``dc`` bench's loads, at each locked corner.

.. list-table::
   :header-rows: 1

   * - Node
     - typical
     - slow_cold
     - fast_hot
   * - VBG (V)
     - 1.1993
     - 1.2046
     - 1.1923
   * - VB (V)
     - 1.0399
     - 1.0445
     - 1.0338
   * - PG (V)
     - 2.207
     - 1.876
     - 2.526
   * - VCASN (V)
     - 2.127
     - 2.280
     - 1.960
   * - PCAS (V)
     - 0.829
     - 0.33
     - 1.32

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

The voltage across the closed trim switches was read from ``.op`` of the whole macro and
compared with the drop across R2. The ohm figures scale the share by the typical rppd unit of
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
judged at, the share is under 0.05% at every corner. The runs of ``temperature`` and
``supply_rejection`` at code 31 (``make sweeps``) have not been made yet.

Design failures
---------------

Floating collectors in power-down
   With PD asserted the cascodes and their bleeds are off, so C1 and C2 have no DC path. The
   input pair's gate capacitance to its well lifts them as VDDA moves, and Q2 reached
   1.198 V collector-emitter on the 10 us ramp down at typical. A small PMOS from each
   collector to VSS with its gate on VCASN now clamps the collectors near one threshold while
   VCASN is low. In operation its gate sits 1.2 V above its source, so it is off. The same
   run then gave 0.899 V.

Simulator stall at zero collector current
   With VDDD absent the core carries no current, and ngspice stopped with a time step too
   small in an npn13G2 at 7.2 us into the ramp. The kit's self-heating network was the cause,
   so every unit now has ``selft=0``. A unit dissipates under 0.5 uW in operation, which warms
   it by under 10 mK through the card's thermal resistance, so the figures do not move.

Level shifter stack
   The first pull-up of the level shifter was a stack of seven long PMOS under a diode. When
   the latch flipped at EN falling, an inner node of the stack swung to -4.3 V and back in one
   step at slow_cold, and ngspice stopped 0.28 us after EN fell in ``dc``, ``startup`` and
   ``startup_slow``. One long PMOS under the diode replaced the stack. The shifter draws up to
   14 nA from VDDA with IN high (fast_hot) and still holds OUT low and OUTB high with VDDD at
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
   With a 1:1 copy of the core's PMOS mirror, IPTAT was 5.29 uA at typical against 4.75 to
   5.25 uA, since the Q2 branch also carries the cascode bleed. The copy is now 0.95 of the
   mirror device (W = 7.6 um), which gives 5.03 uA.

Bias source of the testbenches
   The 2 uA IBIAS source first collapsed with VDDA through ``min`` and ``max``, and its
   corners stopped the solver on a ramp. A ``tanh`` collapse over about 0.2 V of headroom
   replaced it.

Output buffer
   The buffer meets its phase margin with a plain Miller stage, but needs about 29 uA to slew
   20 pF at 1 V/us, against a budget of 26 uA. Its gain margin is 5.5 dB at slow_cold, set by
   the mirror pole of the long first-stage loads. The input pair's gate capacitance kicks the
   filter node by about 0.2 V when the buffer turns on, and VREF then settles with the
   filter's time constant.
