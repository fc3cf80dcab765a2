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
     - buffered reference, for a 20 pF load
   * - IPTAT
     - output
     - 5 uA at 27 C
     - PTAT current sourced into a load at 0 to 1.5 V

Operation
---------

While EN is 1 the control logic passes the trim code to the five switches of R2, and VREF
rises by about 3.4 mV for each code step at typical (``trim`` bench). While EN is 0, or while VDDD is absent, power-down
is asserted: every branch is off, VREF is pulled to VSS, IPTAT is off and the IBIAS current is
returned to VSS. VDDA may rise before or after VDDD. After VDDA ramps up with EN high, VREF is
within 1% of its final value 50 us after the ramp ends. Most of that time is the settling of
the 5.2 us output filter.

Characteristics
---------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - typical
     - slow_cold
     - fast_hot
     - Limit
     - Bench
   * - VREF at code 16 (V)
     - 1.2008
     - 1.2061
     - 1.1946
     - 1.17 to 1.23
     - function
   * - box TC, -20 to 85 C (ppm/C)
     - 7.9
     - 17.7
     - 18.7
     - 50 max
     - temperature
   * - VREF mismatch, one sigma (mV)
     - 7.98
     -
     -
     - 10 max
     - dc, 30 samples
   * - output noise, 10 Hz to 100 kHz (uVrms)
     - 39.8
     - 32.4
     - 51.5
     - 80 max at typical
     - noise
   * - DC supply rejection (dB)
     - 82.8
     - 84.3
     - 80.3
     - 50 min
     - supply_rejection
   * - supply rejection at 100 kHz (dB)
     - 45.6
     - 47.5
     - 44.5
     - 30 min (stretch)
     - supply_rejection
   * - supply rejection at 100 kHz, code 31 (dB)
     - 46.5
     - 48.2
     - 46.5
     - 30 min
     - supply_rejection
   * - supply current (uA)
     - 64.6
     - 59.4
     - 71.7
     - 100 max at typical
     - function
   * - IPTAT into 0 to 1.5 V (uA)
     - 4.98
     - 3.97
     - 6.39
     - 3.5 to 7.0
     - function
   * - trim span, codes 0 to 31 (mV)
     - 106.5
     - 89.3
     - 127.9
     - 60 min
     - trim
   * - settling 50 us after a 10 us ramp (%)
     - 0.021
     - 0.084
     - 0.009
     - 1 max
     - startup
   * - largest npn13G2 Vce, any state (V)
     - 0.861
     - 0.948
     - 0.750
     - 1.2 max
     - startup
   * - error loop phase margin (deg)
     - 59.7
     - 62.7
     - 55.9
     - 45 min
     - loop_stability
   * - error loop gain margin (dB)
     - 14.0
     - 14.9
     - 12.7
     - 10 min
     - loop_stability
   * - buffer phase margin with 20 pF (deg)
     - 78.7
     - 80.3
     - 72.3
     - 45 min
     - buffer_stability
   * - buffer gain margin with 20 pF (dB)
     - 39.9
     - 31.7
     - 29.3
     - 10 min
     - buffer_stability

Every figure is at code 16 unless it says otherwise, with the core simulated from its
extracted layout, from the named bench of ``signoff run signoff/valgap.toml``. The noise
figures at slow_cold and fast_hot come from ``signoff sim signoff/valgap.toml noise --corner
slow_cold,fast_hot``, since the row holds at typical only, and the mismatch row is the
30-sample run at typical. The largest Vce is taken over
the 10 us ramp up, the EN toggle and the ramp down. Corners are typical (tt, 3.3 V, 27 C),
slow_cold (ss, 3.0 V, -20 C, passives and npn13G2 worst case) and fast_hot (ff, 3.6 V,
85 C, best case).

Main curves
-----------

.. figure:: plots/vref_temperature.png

   VREF over temperature at code 16, from the ``temperature`` bench with the extracted core,
   at typical, slow_cold and fast_hot.

.. figure:: plots/noise_density.png

   Noise density of VREF, from the ``noise`` bench with the extracted core at typical. The
   shaded band is the 10 Hz to 100 kHz window of the noise row.

.. figure:: plots/startup.png

   VREF through a 10 us VDDA ramp, an EN toggle and a 10 us ramp down, from the ``startup``
   bench with the extracted core at the three corners.

.. figure:: plots/core_layout.png

   The drawn core, 311.6 by 171.6 um, from ``build/valgap_core.gds`` as ``make layout``
   draws it: the npn13G2 array (left), the R1, R2 and trim row with the trim switches below
   it, the R4, R5 and RDP row (right of centre), the capacitors, and the mirror, cascodes
   and input pair (right).

Changes from the bipolar original
---------------------------------

The Brokaw cell was a bipolar circuit with PNP loads and an amplifier that worked on its
collector voltages. Valgap keeps its core equation and changes the rest, for these reasons.

- The collector loads are a PMOS mirror, because the process has no useful PNP. NMOS
  cascodes sit between the mirror and the collectors. Their gate comes from a replica that
  stands on VBG, so the collectors sit 0.1 to 0.2 V above the bases at any supply and follow
  them from 0 V during a start. An npn13G2 breaks down near 1.6 V collector-emitter, and in
  the start-up benches none sees more than 0.96 V at any corner.
- The amplifier senses the mirror's two drains, D1 against PG, with an NMOS pair, and a
  540 kOhm resistor between them bounds the gain of the D1 node.
- The kit's npn13G2 has its zero-TC base voltage near 1.04 V rather than 1.2 V, because of
  its emission coefficient's temperature term. The amplifier therefore drives a divider R4
  over R5, whose tap is the common base, and VBG is 1.2 V.
- Q2 is 16 unit transistors and Q1 is 128, because the kit gives each instance a 10% sigma
  of saturation current whatever its size.
- The reference passes through an rhigh and cap_cmim low-pass filter of 5.2 us before a
  unity-gain buffer, because output noise is the macro's main figure.
- A start-up senses the core current and pulls the amplifier until the core conducts.
- R2 carries five binary trim segments shorted by wide NMOS switches, whose gates run from a
  filtered copy of VDDA.
- Every npn13G2 unit of the schematic runs with the kit's self-heating switched off
  (``selft=0``). At under 1 uW a unit it warms by under 20 mK, and with it on ngspice stalls
  at zero current. The extracted core keeps the kit's default, and its figures agree.

Limitations
-----------

The core is drawn and its figures come from its extracted layout (capacitance only, no wire
resistance). The other blocks are simulated from their schematics with estimated wire loads.
The Python model, the Icarus bench of the control logic and its OpenROAD flow are not built
yet. The open items are listed in ``signoff/pending``.
