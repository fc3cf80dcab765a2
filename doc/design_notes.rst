Design notes
============

These notes keep the one-off runs that the review table points to, and every design failure
met while the core, the model and the control logic's flow were brought up, with its cause
and its fix. The core is simulated from its
extracted layout in every run of ``signoff/valgap.toml``. A figure marked "schematic" comes
from a run with ``--schematic`` or from a run made before the core was drawn, and a figure
from a scratch copy of a block says so. Every figure of the core's bring-up in the design
failures below is from the schematic, and every figure of the model's from the ``model`` bench
on the extracted core.

Revised core
------------

The amplifier's NMOS input pair sits in the core and senses D1 (gate of ``xmi2``) against PG
(gate of ``xmi1``). RDP, 21 rppd units of 1 by 100 um (540 kOhm), joins D1 to PG. The diode
side takes half of any current imbalance, so D1 - PG is RDP (I2 - I1) / 2 and the D1 stage
has a gain near 4 from VBG. The PMOS mirror is 24u/14u, 336 um2 a device at an overdrive
near 0.55 V, so its gm/I is low for matching and flicker. Each branch carries about 8 uA at
typical.

VCASN comes from a cascode replica (1u/6u at 1 uA) that stands on VBG. The core cascodes are
eight times wider at eight times the current, so the collectors sit at VBG, 0.11 to 0.19 V
above VB, and they follow VB up from 0 V during a start. No level that copies VB's nominal
value is left in the start-up. In power-down, NMOS pulls gated by PD hold C1 and C2 at VSS,
a PMOS gated by PDB turns the mirror off, and VCASN falls through a weak 0.5u/20u pull over
about a microsecond.

R1, R2 and the trim segments use rppd units of 3 um width. R2 is two 3u/35u units (3.04 kOhm
each), R1 is eight, and the trim is 31 units of 3u/8.8u (780 ohm) in binary parallel groups,
so one code step is about 49 ohm. R4, R5 and RDP use 1 um units. One width for all of them
would make RDP several millimetres long at 3 um, or leave R1 and R2 with a tenth of the area
at 1 um, so the core has two resistor arrays of one width each.

Operating point
---------------

The table holds the operating point at code 16 from the ``.op`` of the ``dc`` bench (whole
macro with the harness loads, extracted core), from ``signoff run signoff/valgap.toml``.

.. list-table::
   :header-rows: 1

   * - Node
     - typical
     - slow_cold
     - fast_hot
   * - VREF (V)
     - 1.2008
     - 1.2061
     - 1.1946
   * - VB (V)
     - 1.0399
     - 1.0444
     - 1.0345
   * - PG (V)
     - 2.0202
     - 1.7237
     - 2.2922
   * - D1 - PG (mV)
     - 0.006
     - 0.047
     - -0.059
   * - C2 (V)
     - 1.1960
     - 1.2315
     - 1.1465
   * - VCASN (V)
     - 2.4652
     - 2.5410
     - 2.3843
   * - PCAS (V)
     - 0.829
     - 0.353
     - 1.329
   * - Vcb of Q1 and Q2 (V)
     - 0.156
     - 0.187
     - 0.112
   * - least saturation margin (mV)
     - 497
     - 206
     - 759

The saturation margin is the least Vds less saturation voltage of the two mirror devices and
the two cascodes. signoff renumbers devices, so the ``dc`` bench takes it from node voltages
and from saturation voltages that the ``saturation`` bench read at each corner on the
schematic (``signoff sim signoff/valgap.toml saturation --schematic --corner ...``): 0.410,
0.342 and 0.504 V for the mirror and 0.327, 0.286 and 0.387 V for the cascodes at typical,
slow_cold and fast_hot. The ``saturation`` bench has no row and CI does not run it. Over the
30 mismatch samples at typical, D1 - PG lies from -6.3 to 9.0 mV and the least margin is
466 mV.

Zero-TC point
-------------

The collector level and the mirror moved VB's zero-TC value, and VREF first rose by 6 mV from
-20 to 85 C (box TC 47 ppm/C at typical, ``temperature`` bench on the schematic). The PTAT share was too large by about 3.6%, so the
trim unit went from 3u/5.8u to 3u/8.8u, which raises R2 at code 16 by 3.6%. The
``temperature`` bench then gave 7.9 ppm/C at typical, 17.7 at slow_cold and 18.7 at fast_hot
(extracted core), with VREF peaking near 20 C at typical.

Error loop
----------

The error loop is measured at VBG from two AC runs of one deck (``loop_stability``). The
first injects a voltage in series, the second a current into the break node between two 0 V
sources, and ``valgap/measure.py`` combines them as T = (Tv Ti - 1) / (Tv + Ti + 2). At the
first revised cut, the ratio of the impedance driving the break to the one loading it was 87
at 1 Hz, 1.04 at 100 kHz and 3.1 near 6 MHz, so neither injection alone was right anywhere
near the crossover. The buffer is broken at its feedback gate (the FB port of
``valgap_buffer``), where a voltage injection alone is valid.

The crossover is set by the D1 stage's gain (about 4), the pair's gm (about 2 uS at 0.5 uA,
3u/60u) and the Miller capacitor (6.9 pF). A 77 kOhm nulling resistor puts a left-half-plane
zero near 340 kHz, which lifts the gain margin past the poles of the D1 stage. The capacitors
from PG (1.5 pF) and D1 (1 pF) to VSS are counted in the D1 stage.

.. list-table::
   :header-rows: 1

   * - Figure (extracted core)
     - typical
     - slow_cold
     - fast_hot
   * - error loop phase margin (deg)
     - 59.7
     - 62.7
     - 55.9
   * - error loop gain margin (dB)
     - 14.0
     - 14.9
     - 12.7
   * - error loop crossover (kHz)
     - 147
     - 149
     - 137
   * - buffer phase margin (deg)
     - 78.7
     - 80.3
     - 72.3
   * - buffer gain margin (dB)
     - 39.9
     - 31.7
     - 29.3
   * - buffer crossover (MHz)
     - 1.92
     - 2.43
     - 1.54

At fast_hot the buffer's phase never reaches -180 degrees below 1 GHz, and its gain margin
figure is the attenuation at 1 GHz. ``valgap/measure.py`` reports that figure only when the
sweep ends at least two decades above the crossover, and it fails otherwise.

Corner crossings
----------------

``loop_stability``, ``buffer_stability`` and ``startup`` were run once outside CI at the
crossings of the specification's ranges: slow_cold at 3.6 V and fast_hot at 3.0 V
(``signoff sim`` with ``--at vdd``), and the transistor corners against the opposite passive
corners (ss with res and cap bcs, ff with res and cap wcs, each with its own hbt corner and
temperature, from the ``.lib`` lines of copied decks). These runs used the schematic of the
core, before its layout existed. No run stopped and no row was missed.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_cold, 3.6 V
     - fast_hot, 3.0 V
     - ss, res and cap bcs
     - ff, res and cap wcs
   * - error loop phase margin (deg)
     - 65.1
     - 57.5
     - 57.7
     - 64.7
   * - error loop gain margin (dB)
     - 15.2
     - 13.1
     - 13.0
     - 15.2
   * - error loop crossover (kHz)
     - 158
     - 136
     - 160
     - 135
   * - buffer phase margin (deg)
     - 80.2
     - 72.1
     - 73.6
     - 82.8
   * - buffer gain margin (dB)
     - 31.3
     - 29.4
     - 39.6
     - 43.2
   * - buffer crossover (MHz)
     - 2.47
     - 1.52
     - 2.12
     - 1.66
   * - VREF after the 10 us ramp (V)
     - 1.2064
     - 1.1945
     - 1.2110
     - 1.1878
   * - settle after the 10 us ramp (%)
     - 0.056
     - 0.007
     - 0.012
     - 0.021
   * - largest Vce (V)
     - 0.952
     - 0.757
     - 0.963
     - 0.734
   * - lowest collector voltage (V)
     - -0.150
     - -0.149
     - -0.147
     - -0.144

Noise
-----

The ``noise`` bench gives 39.8 uVrms at typical on the extracted core (39.4 on the
schematic), against 80 uVrms and the 40 uVrms goal of the stretch row. At slow_cold and
fast_hot it gives 32.4 and 51.5 uVrms, where the locked row does not apply.

ngspice's per-source summary does not add up for the kit's OSDI devices, so the sources were
ranked by variants. Each variant quadruples the area of one group at the same W/L, which
quarters its flicker power and leaves its thermal noise as it was, and ``noise`` was run at
typical on the schematic (``--schematic``) from scratch copies.

.. list-table::
   :header-rows: 1

   * - Variant
     - Noise (uVrms)
     - Flicker of the group
   * - design as drawn
     - 39.44
     -
   * - PMOS mirror 48u/28u
     - 38.85
     - 7.9 uVrms
   * - amplifier loads and turn-down mirrors 4u/20u
     - 38.76
     - 8.4 uVrms
   * - R1, R2 and trim units 6 um wide
     - 39.38
     - 2.5 uVrms
   * - R4, R5 and RDP units 2 um wide
     - 39.46
     - none found
   * - amplifier input pair 6u/120u
     - 41.27
     - not separable

The flicker column is the power that the variant removed, scaled by 4/3. The rest, about
37.6 uVrms, is white: the core's own (R2's thermal noise times the PTAT gain and the
collector shot noise, falling as the square root of the branch current), the buffer's pair
(about 9 uVrms in a testbench of the buffer alone) and the amplifier referred through the D1
stage. A larger input pair raised the figure, because its gate capacitance on D1 and PG
lowers the D1 stage's poles and the loop then shapes the noise near its crossover. The
first cut's 1 by 10 um rppd units had set its noise at 57.4 uVrms.

Three steps, each a ``noise`` run at typical on the schematic from scratch copies, brought the
figure under 40 uVrms: the mirror from 20u/12u to 24u/14u (40.1 to
39.6), RDP from 19 to 21 units (40.1 to 39.1 at the same time as a larger Miller capacitor
took back 0.3), and first-stage loads of 2u/10u rather than 2u/4u (47.5 to 40.8 at the time).

Supply rejection
----------------

With the NMOS input pair, the amplifier's loads are PMOS. The first revised amplifier drove
a PMOS second stage from those loads with its Miller capacitor to VBG, and above the
crossover the capacitor tied VBG to the gate node, which follows VDDA. The rejection at
100 kHz fell to 19.5 dB at typical (``supply_rejection`` on the schematic). Both load currents are now turned down to VSS through
PMOS copies and an NMOS mirror, and the second stage is an NMOS with a PMOS source, so the
Miller capacitor is referred to VSS (45.6 dB at typical with the extracted core).

A VDDA step moves the mirror's gates and both drains, and D1 - PG stays at zero only if D1
and PG carry alike capacitance to VSS. With 1.5 pF on PG and 0.45 pF on D1 the rejection at
100 kHz was 39.4 dB, with 1.5 pF on both 51.8 dB but a phase margin of 54.7 degrees at
fast_hot, and with 1 pF on D1 46.2 dB and 58.1 degrees (schematic, scratch copies). The
design uses 1 pF.

The trim switches' gates were at VDDA through their level shifters, so the gate capacitance of
the closed 360 um switches coupled VDDA into R2. The output stages of the five trim shifters
now run from VDDO, a copy of VDDA filtered by ``valgap_gate_filter`` (six rhigh units of
324 kOhm and a 10 pF cap_cmim, 8 kHz). A code change sags VDDO by about a fifth for a few tens
of microseconds, which a static trim does not notice. The ``supply_rejection`` bench at code
31 (row ``psrr_100k_code31``, extracted core) gives 46.5 dB at typical, 48.2 dB at slow_cold
and 46.5 dB at fast_hot, within 1 dB of code 16. The DC rejection at code 31 is 67.2, 68.3
and 64.9 dB, because the switches' on-resistance still follows VDDO at DC.

VREF mismatch
-------------

The ``dc`` bench gives a sigma of 7.98 mV over its 30 samples at typical on the extracted
core (row ``vref_sigma``), and 7.51 mV on the schematic. The npn13G2 floor for 144 units is
about 6.6 mV. The extracted netlist lists its devices in another order and holds the 52
dummies of the array, so the same seeds draw other samples than on the schematic. The same 30
samples were run once at the other corners on the extracted core (``signoff sim
signoff/valgap.toml dc --corner slow_cold,fast_hot``): 6.78 mV at slow_cold and 9.50 mV at
fast_hot. On the schematic the same runs gave 6.38 mV at slow_cold and 8.93 mV at fast_hot.
The row holds at typical only, and the fast_hot figures leave little margin there.

Start-up over mismatch
----------------------

The ``startup`` bench was run once outside CI over 30 fixed-seed mismatch samples at typical
on the schematic (``signoff sim signoff/valgap.toml startup --corner typical --samples 30``).
Every sample started from the 10 us ramp and after the EN toggle. VREF just before EN fell lay
from 1.1873 to 1.2142 V (sigma 7.5 mV), the settle figure was at most 0.022%, the largest
collector-emitter voltage was 0.874 V and the lowest collector voltage was -0.173 V.

Drawn core
----------

``scripts/draw_core.py`` draws ``valgap_core`` from the kit's device cells into
``build/valgap_core.gds`` (``make layout``). The bipolar array is 14 by 14 of the kit's fixed
npn13G2 cell, abutted, with Q2 as the central 4 by 4 and a ring of 52 dummies with every
terminal on VSS. R1, R2 and the trim units form one row of 3 um units with R2 in the centre,
and R4, R5 and RDP one row of 1 um units with R4 in the centre and R5 spread through it, each
row with dummies at its ends. The mirror and the input pair are each stacked in ABBA order.
Metal4 tracks in a channel between the two rows carry the nets, fed by Metal3 straps. The core
is 311.6 by 171.6 um (53,478 um2).

``signoff run signoff/valgap_core.toml`` passes: no DRC error in the kit's deck, an LVS match,
2.22 pF of extracted wiring capacitance, and ``core_vref`` met on the extracted core at
1.2008 V (typical), 1.2061 V (slow_cold) and 1.1946 V (fast_hot). ``make layout`` also runs
``scripts/check_layout_rules.py`` on the GDS, the project's own check of LU.b and the
wide-metal spacing rules, which finds no violation. Each npn13G2 cell carries its own
substrate ring, which counts as a tie for LU.b, so the array passes LU.b unit by unit.

Magic's netlist writes each npn13G2 without the schematic's ``selft=0``, so the extracted
core runs with the kit's default self-heating. The rows hold with it. To check that the
dropped parameter does not move the figures, the ``startup_slow`` deck at typical was run by
hand on the extracted netlist with ``selft=0`` added to its 196 npn13G2 lines. It gave VREF
1.2009 V against 1.2008 V, and the same largest Vce of 0.861 V.

Not checked on the drawn core: metal density and fill, antenna rules and wire resistance
(capacitance only). Q2 is one 4 by 4 block at the centre rather than spread through Q1, and
the mirror and the pair have no MOS dummies.

Model
-----

``valgap/model.py`` gives VREF(T) from the Vbe equation, and ``scripts/model_bench.py`` (the
``model`` bench) fits it and compares it with the transistors at each corner. The terms and
their sources are these.

.. list-table::
   :header-rows: 1

   * - Term
     - Source
   * - Vbe2(T) = VG0 - (VG0 - Vbe0) T/T0 - (XTI - 1) VT ln(T/T0)
     - VG0 and XTI fitted (scipy) to one npn13G2 unit at Q2's current density over -20 to
       85 C in 1 C steps, the unit's current moved onto the core's branch current along
       NF VT ln(I)
   * - PTAT term 2 (R1/R2) [NF(T) VT ln(8) + excess]
     - NF and TNF read from the kit's card, ln(8) the specification's ratio, the excess from
       a second unit at Q1's density
   * - R1, R2 (with the trim switches at code 16), R4, R5
     - the core's own rppd instances and switches, cut out of the netlist under test and
       biased at the macro's operating levels over temperature
   * - base current through R4, and the PTAT term's share of it
     - the current gains of the two units
   * - G Vos, with Vos the amplifier's systematic offset
     - G from operating points of the whole macro with a 1 mV source in series with the D1
       gate of the input pair, Vos from D1 - PG of the macro's sweep
   * - buffer offset
     - the buffer with the bias block, fed 1.2 V, over temperature

The first version used the ideal law NF VT ln(8) for Delta Vbe and missed by 3.6 mV at
typical (2.5 mV at 27 C, model low, ``model`` bench on the extracted core). Two units at a 1:8
current density give 0.29 mV more than the ideal law at 27 C. The card's reverse Early voltage
(VER = 5.3 V) raises the base charge of the unit with the larger Vbe, so Q2 needs a little
more Vbe for the same current. A hand run of the two units at 27 C with a copy of the card
whose VER was set to 0 (no reverse Early effect) gave 54.78 mV against 55.06 mV with the
kit's card and 54.75 mV from the ideal law. The PTAT gain of 7.1 and the divider carry the
excess to 2.5 mV at VREF. The model now takes the excess
from the two units. With it the largest difference over -20 to 85 C is 0.054 mV at typical,
0.060 mV at slow_cold and 0.050 mV at fast_hot (``model`` bench, extracted core). The fit
gives VG0 = 0.982 V and XTI = 4.09 at typical, with a residual of 0.021 mV. These are the
equation's effective values, not the card's activation energy (1.056 eV) and XIS (2.3).

The planted fault ``tests/faults/q1_units_120.patch`` draws Q1 with 120 units in the
schematic and in the layout alike, so LVS still matches. The ratio falls to 7.5 while the
model keeps the specification's 8, and ``model_agreement`` reads 18.2 mV at every corner
(``signoff sim`` on a patched copy).

The mismatch terms are drawn 4,000 times with a fixed seed. Each group's Is is the mean of
its units' Is at 10% each. The PMOS mirror, the cascode bleeds, the amplifier and the buffer
enter through VREF's change per volt at one gate of each matched pair, measured on the macro
at 27 C by the same series sources, times the kit's delvto rule for that device. The mirror
and bleeds are referred to a current ratio through the model's own slope, so they scale with
temperature as the PTAT term does. The resistor ratios use the kit's rppd rule for each unit.
The model's sigma of VREF at 27 C is 6.89 mV at typical (``model`` bench) against 7.98 mV
from the ``dc`` bench's 30 samples on the extracted core. The transistor figure is 16% higher,
while a 30-sample estimate of a sigma has a spread of about 13% (one sigma). The model leaves
out the cascodes and the VCASN replica. The mean plus three sigma of the box TC is 50.7, 65.5
and 66.4 ppm/C at the three corners (stretch row ``tc_3sigma``, at most 100, ``model`` bench
of the last ``signoff run``).

The noise budget runs at typical, where the noise row holds, in the ``model`` bench of the
last ``signoff run`` (extracted core); the table gives its figures. Each flicker group is the power
removed by a variant with four times the group's area at the same W/L, scaled by 4/3 and
carried to VREF through the output path's gain. The core's white noise is what remains of the
noise at VBG, carried the same way. The filter and the buffer come from runs of the output
path alone from an ideal VBG: the filter's noise at its output, carried through the buffer's
gain, and the buffer as the rest of the path's noise. The groups add up to within 0.2% of the
macro's total, which checks that the core's noise at VBG and the output path superpose.

.. list-table::
   :header-rows: 1

   * - Group
     - 10 Hz (nV/rtHz)
     - 1 kHz (nV/rtHz)
     - 10 Hz to 100 kHz (uVrms)
   * - PMOS mirror, flicker
     - 1604
     - 113
     - 10.7
   * - rppd of R1, R2 and trim, flicker
     - 175
     - 18
     - 2.5
   * - amplifier loads and turn-down mirrors, flicker
     - 1441
     - 120
     - 10.9
   * - core white noise (shot noise, resistors, the amplifier through the D1 stage)
     - 203
     - 151
     - 32.9
   * - filter resistor
     - 66
     - 66
     - 13.0
   * - buffer with its bias
     - 405
     - 43
     - 9.3
   * - sum of the groups
     -
     -
     - 39.7
   * - whole macro, same run
     -
     -
     - 39.8

Control logic
-------------

``benches/valgap_control_tb.sv`` drives ``rtl/valgap_control.sv`` in Icarus through all 64
input combinations against its own table of the logic, then holds EN low under all 1,024
trim patterns of 0, 1, X and Z, and checks the outputs at power-up before anything is driven.
The ``logic`` bench of the last ``signoff run`` reads 0 failures and 0 unknown outputs, and
the planted fault, run once by hand on a patched copy, gives the figures below. The planted fault
``tests/faults/trim_bit_ignores_en.patch`` lets SW3 follow TRIM3 alone and gives 304 failures
and 513 unknown outputs.

``scripts/flow_control.py`` runs the kit's stock OpenROAD flow on ``valgap_control`` with
``flow/config.mk``, against a 20 ns virtual clock with input and output delays of 6 ns, at
the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5% derate. It reads
the routed block with its extracted parasitics at each corner. In the ``flow`` bench of the
last ``signoff run`` the worst setup slack is 7.46 ns, the worst hold slack 0.23 ns, and no
routing or antenna violation is left. A run by ``signoff sim`` took 54 s. The stock power
grid stopped (PDN-0185) on cores 40 and 50 um wide, so the core is 60 um on a 100 um die.
LVS of the routed logic is not run: the flow's ``make lvs`` target only writes that LVS is not
supported on this platform. The macro simulates the netlist that ``scripts/synth_control.py``
makes from the same RTL.

Design failures
---------------

D1 without a defined level
   The first cut's amplifier sensed C1 and C2, so D1 floated between two balance conditions,
   from 1.19 to 3.02 V over the 30 samples. The amplifier now senses D1 against PG and RDP
   bounds the D1 stage. The ``dc`` rows on D1 - PG and on the saturation margin hold it.

Collectors below their bases
   The first cut's VCASN copied VB's nominal level, so the collectors sat 0.06 to 0.27 V below
   the bases. The replica now stands on VBG (``core_vcb_q1`` and ``core_vcb_q2``).

Error loop unstable at the first revised cut
   The first revised amplifier had a 75 fF Miller capacitor, from a hand estimate with a
   slip of three orders of magnitude in the capacitance. The loop crossed over at 6.4 MHz
   with its phase past -180 degrees, and VBG oscillated between 0.33 and 3.1 V. The unity
   gain frequency is the D1 stage's gain times the pair's gm over 2 pi times the Miller
   capacitor, so the input pair now runs at 0.5 uA with a W/L of 0.05 (gm near 2 uS) and the
   capacitor is 6.9 pF.

Rejection lost through the Miller capacitor
   See supply rejection above. A PMOS second stage driven from PMOS loads tied VBG to VDDA
   above the crossover. The loads are now turned down to VSS.

Collectors below VSS at a supply edge
   With EN high, a 10 us ramp of VDDA down to 0 V dragged PG through the mirror's gate
   capacitance, and the cascodes pulled the collectors to -0.26 V at slow_cold. EN falling
   also kicked C2 to -0.19 V through the cascodes' gates, while a strong pull dropped VCASN in
   3 ns. The 1.5 pF and 1 pF capacitors on PG and D1 and a weak VCASN pull hold the lowest
   collector voltage at -0.17 V (rows ``startup_collector_min`` and
   ``slow_start_collector_min``).

Solver stop on the 1 ms ramp
   ``startup_slow`` stopped with a time step too small twice: at fast_hot, 2 us after PD
   released at VDDA near 1.32 V, and on the extracted core at typical, at EN rising. The EN
   source had edges of zero duration, and the deck now gives it 1 ns edges like ``startup``.
   At 1.32 V the mirror has no headroom, and D1 falls through C1 as the core tries to start.
   The fast_hot stop came back on the extracted core with ``selft=0`` restored by hand and
   with a smaller maximum step. Tighter absolute tolerances (abstol 1e-11, vntol 1e-5) cleared
   it on the extracted core but not on the schematic, and a tighter truncation-error control
   (trtol 1) cleared both, so the deck sets all three. Looser tolerances (reltol 1e-3) also
   passed on the extracted core, and were not taken.

Solver stop in a mismatch sample
   One of the 30 ``dc`` samples at fast_hot on the schematic stopped with a time step too
   small when EN fell, in the trim gate filter. The ``dc`` deck now sets trtol 1, and the
   sample runs.

Buffer gain margin
   The buffer's gain margin was 4.6 dB at slow_cold. Its input pair (160u/10u at 1.5 uA) had a
   transit frequency near 1 MHz, below the 2.5 MHz crossover, while the 32 kOhm nulling
   resistor held the gain near 0 dB past the crossover. In testbenches of the buffer alone,
   shortening the pair alone to l = 5 um gave 14.3 dB, raising the mirror pole gave 3.1 dB,
   halving the nulling resistor 10.4 dB and doubling the Miller capacitor alone 5.1 dB. The
   pair is now 160u/4u at 3 uA each, the tail and the Miller capacitor are doubled and the
   mirror is 8u/20u, which gives 29.3 to 39.9 dB.

Gain margin of a loop without a phase reversal
   At fast_hot the buffer's phase stops near -130 degrees, and the first gain margin code
   failed for want of a -180 degree point. It now reports the attenuation at the end of the
   sweep when the sweep reaches two decades above the crossover. An unstable loop (the
   planted Miller fault) now gives a negative gain margin and a negative phase margin, so its
   rows fail on their figures instead of on a post script error.

Simulator stall at zero collector current
   With VDDD absent the core carries no current, and ngspice stopped the ``no_vddd`` bench at
   typical with a time step too small in an npn13G2, 7.2 us into the ramp. The kit's
   self-heating network was the cause, so every unit of the schematic has ``selft=0``. A unit
   dissipates under 1 uW in operation, which warms it by under 20 mK. The extracted core
   runs with self-heating (see the drawn core), and ``no_vddd`` passes on it.

Level shifter stack
   The first pull-up of the level shifter was a stack of seven long PMOS under a diode. When
   the latch flipped at EN falling, an inner node of the stack swung to -4.3 V and back in one
   step at slow_cold, and ngspice stopped. One long PMOS under the diode replaced the stack.

Operating point in the wrong state
   The ``dc`` bench first solved its ``.op`` with EN at 0 V, and with EN high four of 30
   samples converged to a state near 1.01 V. The bench holds EN high at time zero, guides
   ``.op`` with ``.nodeset`` values of the conducting state, and checks the result against a
   restart from EN rising (row ``dc_against_transient``).

Trim sweep through the logic
   A ``.dc`` sweep of one code voltage, split into bits by behavioural sources, stalled in
   gmin stepping. The ``trim`` bench now solves ``.op`` once for each of the 32 codes.

IPTAT above its typical window
   A copy of the mirror at the ratio of the branch currents gave 5.26 uA at typical against
   4.75 to 5.25 uA, because the Q2 branch also carries the cascode bleed. The copy is 13.6u
   against the mirror's 24u, which gives 4.98 uA.

Bias source of the testbenches
   The 2 uA IBIAS source first collapsed with VDDA through ``min`` and ``max``, and its
   corners stopped the solver on a ramp. A ``tanh`` collapse over about 0.2 V of headroom
   replaced it.

Testbench slips
   The ``startup`` decks first put parameter expressions in braces inside ``.control``, where
   ngspice does not evaluate them. The ``noise`` bench named VDDA as its input source without
   an AC value. The VREF-off figure was a plain maximum that came out a few nV below zero,
   which would meet its limit only by its sign, so it is now the largest magnitude.

Model short of Delta Vbe
   The model's first version took Delta Vbe as NF VT ln(8) and read 2.5 mV low at 27 C and
   3.6 mV at worst over temperature at typical, against 1.5 mV (``model`` bench, extracted
   core). The card's reverse Early
   voltage lifts Delta Vbe by 0.29 mV (see the model). The model now takes that excess from
   two unit runs at a 1:8 current density.

Operating points of the model bench
   The offset sensitivities are operating points solved from nothing, and ngspice reaches them
   through gmin stepping. A start from nothing can settle in the zero-current state, so the
   bench compares the unshifted point with the macro's temperature sweep at 27 C and fails if
   they differ by more than 5 mV, or if a 1 mV shift moves VREF by more.

Power grid of the routed logic
   The stock power grid stopped with PDN-0185 on cores 40 and 50 um wide, and its ring needs
   16.5 um outside the core. The logic is placed in a 60 um core on a 100 um die.

Noise budget slips
   The first budget carried the filter's own output noise through the whole output path's
   gain, so the filter's low-pass shaped it twice. It read 10.1 uVrms for the filter and 12.3
   uVrms for the buffer. The filter's noise is now carried through the buffer's gain alone
   (13.0 and 9.3 uVrms, and the same total). A second ``.noise`` in the same deck as the
   path's first, from a source without an AC value, stopped with no convergence. The filter
   now has a deck of its own.
