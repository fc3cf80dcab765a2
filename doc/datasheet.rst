Valgap datasheet
================

Valgap is a 1.2 V bandgap reference macro for IHP SG13G2. It supplies the reference line of
an image sensor's column ADCs, where its output noise lands on every column code, and a
5 uA PTAT current. You enable it and set its trim code from 1.2 V logic.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - VDDA
     - supply
     - 3.0 to 3.6 V
     - analog supply
   * - VDDD
     - supply
     - 1.08 to 1.32 V
     - logic supply of the control pins
   * - VSS
     - ground
     - 0 V
     - common ground
   * - EN
     - input
     - VDDD logic
     - 1 enables the reference, 0 powers it down
   * - TRIM0 to TRIM4
     - input
     - VDDD logic
     - static trim code, 16 is the centre
   * - IBIAS
     - input
     - 2 uA into the pin
     - start-up and bias current from the chip's bias block
   * - VREF
     - output
     - 1.2 V
     - buffered reference, for a load of 10 to 40 pF
   * - IPTAT
     - output
     - 5 uA at 27 C
     - PTAT current sourced into a load at 0 to 1.5 V

Operation
---------

In normal operation EN is 1, VDDA is between 3.0 and 3.6 V, VDDD is up and the chip's bias
block sources 2 uA into IBIAS. VREF then sits at 1.2 V with the 20 pF reference line on it,
and IPTAT sources about 5 uA at 27 C, rising with temperature. After VDDA ramps up with EN
high, VREF is within 1% of its final value 50 us after the ramp ends. Most of that time is the
settling of the 5.2 us output filter. When EN rises after any low time, from 50 ns to 100 us or
longer, VREF rises to its settled value without passing it by more than 0.05 mV. 50 us after
the rise it is within 0.222% of that value at slow_cold, where the longest lows leave the
largest error, and within 0.007% at typical and fast_hot. The reference line may carry 10 to
40 pF.

.. list-table::
   :header-rows: 1

   * - Mode
     - Condition
     - VREF
     - IPTAT
     - VDDA current
   * - enabled
     - EN = 1, VDDD up
     - 1.2 V at the trim code
     - about 5 uA
     - 59 to 71 uA
   * - disabled
     - EN = 0
     - pulled to VSS
     - off
     - not measured (the IBIAS current is returned to VSS)
   * - VDDD absent
     - VDDA up, VDDD at 0 V
     - pulled to VSS
     - off
     - under 0.01 uA

The currents in the table are the ``function`` and ``no_vddd`` figures of ``signoff run
signoff/valgap.toml`` over the three corners, with the core simulated from its layout
extracted with wire and via resistance, and the settling figures are the ``startup`` and
``enable_cycle`` benches'.

The trim code on TRIM4 to TRIM0 is static. While EN is 1 the control logic passes it to five
binary segments of R2, and VREF rises by about 3.4 mV for each step at typical (107 mV from
code 0 to code 31, ``trim`` bench of the same run). Every step lies between 0.77 and 1.26
times the mean step at every corner. Code 16 is the centre, and every figure below is at code 16. Set the code
once after power-up. A code change sags the switches' gate supply for a few tens of
microseconds.

While EN is 0 the logic opens every trim switch and asserts power-down, whatever TRIM holds:
every branch is off, the collectors of the core are held at VSS, VREF is pulled to VSS, IPTAT
is off and the IBIAS current is returned to VSS. The power-down line is carried to VDDA by a
level shifter whose output stays asserted while VDDD is absent, so VDDA may rise before or
after VDDD.

Characteristics
---------------

Every figure is at code 16 unless it says otherwise, from the named bench of ``signoff run
signoff/valgap.toml`` in the last CI run whose figures were recorded, ``.ci/run`` on a clean
clone of commit 530406e. The commits after it change no block or limit; the one bench change,
a tighter relative tolerance in ``startup_slow`` (commit 5c64b1d), gave that bench's figures
unchanged to the digits below when rerun at the three corners. The last CI run, of commit
8cf761b, gave the same figure for every entry of the table that is a row of that
configuration.
"RC-extracted" means that the core was simulated from its layout extracted with wire and via
resistance and the other blocks from their schematics, and "model" that the figure comes from the Python model fitted at that
corner. The mismatch and noise rows hold at
typical only. Corners are typical (tt, 3.3 V, 27 C), slow_cold (ss, 3.0 V, -20 C, passives
and npn13G2 worst case) and fast_hot (ff, 3.6 V, 85 C, best case).

.. list-table::
   :header-rows: 1

   * - Parameter
     - typical
     - slow_cold
     - fast_hot
     - Limit
     - Bench
     - Source
   * - VREF at code 16 (V)
     - 1.2008
     - 1.2061
     - 1.1944
     - 1.17 to 1.23
     - function
     - RC-extracted
   * - box TC, -20 to 85 C (ppm/C)
     - 7.9
     - 18.4
     - 19.2
     - 50 max
     - temperature
     - RC-extracted
   * - box TC, mean plus three sigma (ppm/C)
     - 50.4
     - 66.7
     - 65.5
     - 100 max (stretch)
     - model
     - model
   * - VREF mismatch, one sigma (mV)
     - 6.96
     -
     -
     - 10 max
     - dc, 30 samples
     - RC-extracted
   * - output noise, 10 Hz to 100 kHz (uVrms)
     - 39.6
     -
     -
     - 80 max, 40 goal
     - noise
     - RC-extracted
   * - DC supply rejection (dB)
     - 88.4
     - 90.0
     - 85.8
     - 50 min
     - supply_rejection
     - RC-extracted
   * - supply rejection at 100 kHz (dB)
     - 46.0
     - 47.8
     - 45.3
     - 30 min (stretch)
     - supply_rejection
     - RC-extracted
   * - supply rejection at 100 kHz, code 31 (dB)
     - 47.2
     - 48.9
     - 45.8
     - 30 min
     - supply_rejection
     - RC-extracted
   * - supply current, enabled (uA)
     - 64.2
     - 59.1
     - 71.3
     - 100 max at typical
     - function
     - RC-extracted
   * - VDDA current with VDDD absent (uA)
     - 0.000
     - 0.008
     - 0.002
     - 1 max
     - no_vddd
     - schematic
   * - IPTAT into 0 to 1.5 V (uA)
     - 4.99
     - 3.98
     - 6.40
     - 3.5 to 7.0
     - function
     - RC-extracted
   * - trim span, codes 0 to 31 (mV)
     - 107.4
     - 89.9
     - 129.2
     - 60 min
     - trim
     - RC-extracted
   * - trim steps against the mean step
     - 0.77 to 1.25
     - 0.78 to 1.24
     - 0.77 to 1.26
     - 0.5 to 1.5
     - trim
     - RC-extracted
   * - settling 50 us after a 10 us ramp (%)
     - 0.044
     - 0.124
     - 0.016
     - 1 max
     - startup
     - RC-extracted
   * - settling after a 1 ms ramp (%)
     - 0.0012
     - 0.0022
     - 0.0003
     - 1 max
     - startup_slow
     - RC-extracted
   * - VREF above its settled value after an EN low of 50 ns to 100 us (mV)
     - 0.015
     - 0.006
     - 0.047
     - 10 max
     - enable_cycle
     - RC-extracted
   * - error 50 us after an EN rise, against the settled VREF (%)
     - 0.006
     - 0.222
     - 0.001
     - 1 max
     - enable_cycle
     - RC-extracted
   * - largest npn13G2 Vce, any state (V)
     - 0.891
     - 0.972
     - 0.785
     - 1.2 max
     - startup
     - RC-extracted
   * - error loop phase margin (deg)
     - 61.1
     - 64.4
     - 57.1
     - 45 min
     - loop_stability
     - RC-extracted
   * - error loop gain margin (dB)
     - 14.3
     - 15.1
     - 13.0
     - 10 min
     - loop_stability
     - RC-extracted
   * - buffer phase margin with 20 pF (deg)
     - 76.6
     - 78.0
     - 70.5
     - 45 min
     - buffer_stability
     - RC-extracted
   * - buffer gain margin with 20 pF (dB)
     - 26.8
     - 24.3
     - 29.8
     - 10 min
     - buffer_stability
     - RC-extracted
   * - buffer phase margin with 40 pF (deg)
     - 63.5
     - 68.5
     - 55.8
     - 45 min
     - buffer_stability
     - RC-extracted
   * - buffer gain margin with 40 pF (dB)
     - 32.5
     - 29.9
     - 35.4
     - 10 min
     - buffer_stability
     - RC-extracted
   * - model less transistors, -20 to 85 C (mV)
     - 0.133
     - 0.099
     - 0.211
     - 1.5 max
     - model
     - model and RC-extracted

The largest Vce is taken over the 10 us ramp up, the EN toggle and the ramp down. The VDDA
current with VDDD absent is from the schematic (``signoff sim --schematic``), read 180 us
after the ramp. At slow_cold and fast_hot the ``noise`` bench gives 32.3 and 51.2 uVrms
(``signoff sim``, RC-extracted core, not a row). The model's noise budget at typical
(``model`` bench of the same run, RC-extracted core) adds up to 39.5 uVrms against
39.6 uVrms for the whole macro. Its largest groups are the core's white noise (32.7 uVrms),
the filter resistor (12.9 uVrms), the amplifier's flicker (10.9 uVrms), the mirror's flicker
(10.7 uVrms) and the buffer (9.3 uVrms).

The control logic passes its Icarus bench (0 failures, 0 unknown outputs while disabled) and
is routed by the kit's OpenROAD flow with no violation, a worst setup slack of 7.46 ns and a
worst hold slack of 0.23 ns at its slow and fast corners with a 5% derate (``logic`` and
``flow`` benches).

Main curves
-----------

.. figure:: plots/vref_temperature.png

   VREF over temperature at code 16, from the ``temperature`` bench with the RC-extracted core,
   at typical, slow_cold and fast_hot.

.. figure:: plots/noise_density.png

   Noise density of VREF, from the ``noise`` bench with the RC-extracted core at typical. The
   shaded band is the 10 Hz to 100 kHz window of the noise row.

.. figure:: plots/startup.png

   VREF through a 10 us VDDA ramp, an EN toggle and a 10 us ramp down, from the ``startup``
   bench with the RC-extracted core at the three corners.

.. figure:: plots/supply_rejection.png

   Rejection from VDDA to VREF over frequency at code 16, from the ``supply_rejection``
   bench with the RC-extracted core, at the three corners.

.. figure:: plots/vref_trim.png

   VREF against the trim code, driven through the control logic, from the ``trim`` bench with
   the extracted core, at the three corners.

.. figure:: plots/model_agreement.png

   The model's VREF less the transistors' over temperature at code 16, from the ``model``
   bench, which fits the model at each corner and runs the macro with the RC-extracted core.
   The dotted lines are the 1.5 mV limit.

.. figure:: plots/core_layout.png

   The drawn core, 400.8 by 204.2 um, from ``build/valgap_core.gds`` as ``make layout``
   draws it: the R1 and R2 row above five trim rows with their switches (left), the npn13G2
   array, the R4, R5 and RDP row, the mirror and input pair (right), and below the channel
   the cascodes, bleeds and the PG and D1 capacitors.

Changes from the bipolar original
---------------------------------

Valgap keeps the core of Brokaw's cell (A. P. Brokaw, "A simple three-terminal IC bandgap
reference", IEEE Journal of Solid-State Circuits, 1974): two transistors at a 1:8 emitter
area ratio carry equal collector currents, R2 sets their current from the difference in Vbe,
and R1 carries both emitter currents, so the base voltage is Vbe plus a PTAT term. The rest
was changed for the kit and for the macro's main figure, its noise.

- The PNP mirror load became an sg13_hv PMOS mirror, because the kit has no useful PNP. It
  feeds the collectors through sg13_hv NMOS cascodes, whose gate comes from a replica that
  stands on VBG. The collectors therefore sit 0.1 to 0.2 V above the bases at any supply and
  follow them from 0 V during a start. An npn13G2 breaks down near 1.6 V collector-emitter,
  and in the start-up benches none sees more than 0.98 V at the three corners (1.03 V on the
  1 ms ramp at slow_cold with VDDA at 3.6 V, schematic).
- The output stage became a two-stage Miller amplifier that senses the mirror, D1 against
  PG, with an NMOS pair. A 540 kOhm resistor between the two drains bounds the gain of the D1
  node. The loop then holds the mirror's drains equal, and the mirror alone sets the current
  ratio.
- The kit's npn13G2 card puts the zero-TC base voltage near 1.04 V rather than near the
  silicon bandgap, because its emission coefficient rises with temperature (TNF). The
  amplifier drives a divider R4 over R5 whose tap is the common base, which lifts VBG to
  1.2 V.
- The 1:8 ratio is built from 144 unit devices, 16 for Q2 and 128 for Q1, in one common-centroid
  array with dummies, because the kit draws a 10% sigma of saturation current for each device
  whatever its size.
- The reference is filtered by an rhigh and cap_cmim low-pass of 5.2 us and buffered by a
  unity-gain two-stage amplifier, because noise is the main figure and the 20 pF reference
  line must not load the core.
- A start-up senses the core current and, through a current limit, pulls the amplifier until
  the core conducts, so VBG rises at about 0.1 V/us and a restart does not overshoot. R2
  holds five binary trim segments, whose NMOS switches take their gate drive from a filtered
  copy of VDDA.
- Every npn13G2 unit of the schematic runs with the kit's self-heating switched off
  (``selft=0``). At under 1 uW a unit it warms by under 20 mK, and with it on ngspice stalls
  at zero current. The extracted core keeps the kit's default, and with ``selft=0`` added by
  hand its VREF moves by under 0.1 mV.

Limitations
-----------

The core is drawn and its figures come from its layout extracted with wire and via
resistance. The wires inside the npn13G2 array are not extracted with resistance, and a hand
estimate puts each group's emitter leads near 0.57 ohm, alike for both. The core does not
meet the kit's density rules on its own, which the whole drawn macro will. The other blocks
are simulated from their schematics with estimated wire loads.
Noise is from ``.noise`` and mismatch from 30 fixed-seed samples at typical. The mean plus
three sigma of the temperature coefficient comes from the model, not from transistors. The
routed control logic is not checked by LVS, because the flow has no LVS deck for this
platform. The curvature-corrected variant is not built yet (``signoff/pending``).
