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
rises by about 2.5 mV for each code step at typical (``trim`` bench). While EN is 0, or while VDDD is absent, power-down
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
     - 1.1990
     - 1.2044
     - 1.1918
     - 1.17 to 1.23
     - function
   * - box TC, -20 to 85 C (ppm/C)
     - 9.8
     - 15.5
     - 24.7
     - 50 max
     - temperature
   * - VREF mismatch, one sigma (mV)
     - 9.10
     -
     -
     - 10 max
     - dc, 30 samples
   * - output noise, 10 Hz to 100 kHz (uVrms)
     - 57.4
     - 49.8
     - 67.3
     - 80 max at typical
     - noise
   * - DC supply rejection (dB)
     - 75.3
     - 74.7
     - 85.7
     - 50 min
     - supply_rejection
   * - supply rejection at 100 kHz (dB)
     - 42.4
     - 45.7
     - 38.7
     - 30 min (stretch)
     - supply_rejection
   * - supply current (uA)
     - 62.0
     - 58.5
     - 66.9
     - 100 max at typical
     - function
   * - IPTAT into 0 to 1.5 V (uA)
     - 5.03
     - 4.10
     - 6.37
     - 3.5 to 7.0
     - function
   * - trim span, codes 0 to 31 (mV)
     - 77.1
     - 64.6
     - 90.4
     - 60 min
     - trim
   * - settling 50 us after a 10 us ramp (%)
     - 0.003
     - 0.125
     - 0.000
     - 1 max
     - startup
   * - largest npn13G2 Vce, any state (V)
     - 0.899
     - 0.992
     - 0.754
     - 1.2 max
     - startup
   * - error loop phase margin (deg)
     - 71.2
     - 63.7
     - 79.5
     - 45 min
     - loop_stability
   * - buffer phase margin with 20 pF (deg)
     - 65.8
     - 68.7
     - 58.7
     - 45 min
     - buffer_stability

Every figure is from the schematic at code 16, from the named bench of the signoff
configuration in the CI run of ``signoff run signoff/valgap.toml``. The noise figures at
slow_cold and fast_hot are single runs of the same bench outside CI (``signoff sim
signoff/valgap.toml noise --corner slow_cold``, and likewise fast_hot), and the mismatch row
is the 30-sample run at typical. The largest Vce is taken over the 10 us ramp up, the EN
toggle and the ramp down. Corners are typical (tt, 3.3 V, 27 C),
slow_cold (ss, 3.0 V, -20 C, passives and npn13G2 worst case) and fast_hot (ff, 3.6 V,
85 C, best case).

Main curves
-----------

.. figure:: plots/vref_temperature.png

   VREF over temperature at code 16, from the ``temperature`` bench on the schematic, at
   typical, slow_cold and fast_hot.

.. figure:: plots/noise_density.png

   Noise density of VREF, from the ``noise`` bench on the schematic at typical. The shaded
   band is the 10 Hz to 100 kHz window of the noise row.

.. figure:: plots/startup.png

   VREF through a 10 us VDDA ramp, an EN toggle and a 10 us ramp down, from the ``startup``
   bench on the schematic at the three corners.

Changes from the bipolar original
---------------------------------

The Brokaw cell was a bipolar circuit with PNP loads and an amplifier that worked on its
collector voltages. Valgap keeps its core equation and changes the rest, for these reasons.

- The collector loads are a PMOS mirror, because the process has no useful PNP. NMOS
  cascodes with a fixed gate bias sit between the mirror and the collectors, so the
  collectors stay near 0.9 V at any supply. An npn13G2 breaks down near 1.6 V
  collector-emitter, and in the start-up benches none sees more than 1.0 V at any corner.
- The amplifier senses the cascodes' sources (C1 and C2) instead of the collectors, since the
  mirror's output is a high-impedance node.
- The kit's npn13G2 has its zero-TC base voltage near 1.04 V rather than 1.2 V, because of
  its emission coefficient's temperature term. The amplifier therefore drives a divider R4
  over R5, whose tap is the common base, and VBG is 1.2 V.
- Q2 is 16 unit transistors and Q1 is 128, because the kit gives each instance a 10% sigma
  of saturation current whatever its size.
- The reference passes through an rhigh and cap_cmim low-pass filter of 5.2 us before a
  unity-gain buffer, because output noise is the macro's main figure.
- A start-up senses the core current and pulls the amplifier's first stage until the core
  conducts, and it holds the cascode gates at a replica level meanwhile.
- R2 carries five binary trim segments shorted by wide NMOS switches.
- Every npn13G2 unit runs with the kit's self-heating switched off (``selft=0``). At under
  0.5 uW a unit it warms by under 10 mK, and with it on ngspice stalls at zero current.

Limitations
-----------

The figures come from the schematic. The core is not drawn yet, so no figure comes from an
extracted layout. The Python model, the Icarus bench of the control logic and its OpenROAD
flow are not built yet. The open items are listed in ``signoff/pending``.
