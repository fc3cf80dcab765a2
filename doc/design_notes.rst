Design notes
============

These notes keep the one-off runs that the review table points to, and every design failure
met while the core, the model and the control logic's flow were brought up, with its cause
and its fix. The core is simulated from its layout, extracted with wire and via resistance
("RC-extracted"), in every run of ``signoff/valgap.toml``. A figure marked "schematic" comes
from a run with ``--schematic`` or from a run made before the core was drawn, a figure marked
"capacitance only" from the drawn core extracted without wire resistance, and a figure from a
scratch copy of a block says so. "The last CI run" is ``.ci/run`` on a clean clone of commit
530406e, the last whose figures were recorded; its ``signoff run signoff/valgap.toml`` gave the figures named after its benches.
The commits after it change no block or limit. The one bench change, reltol 1e-5 in
``startup_slow`` (commit 5c64b1d), was rerun with ``signoff sim`` at the three corners,
RC-extracted and schematic, and gave that bench's documented figures unchanged. The CI run
of commit 8cf761b (946 s: rows 524 s, faults 348 s) gave the same value for every row of the
README's results table; its bench logs were not kept.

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
so one code step is about 49 ohm. Each segment is shorted by a 720u/0.45u switch of about
2.2 ohm. R4 and R5 are 2 and 13 units of one 1u/54u unit, and RDP is 21 units of 1u/100u. One width for all of them
would make RDP several millimetres long at 3 um, or leave R1 and R2 with a tenth of the area
at 1 um, so the core has two resistor arrays of one width each.

Operating point
---------------

The table holds the operating point at code 16 from the ``.op`` of the ``dc`` bench (whole
macro with the harness loads, RC-extracted core) of the last CI run.

.. list-table::
   :header-rows: 1

   * - Node
     - typical
     - slow_cold
     - fast_hot
   * - VREF (V)
     - 1.2007
     - 1.2060
     - 1.1944
   * - VB (V)
     - 1.0400
     - 1.0445
     - 1.0347
   * - PG (V)
     - 2.0195
     - 1.7232
     - 2.2913
   * - D1 - PG (mV)
     - 0.008
     - 0.048
     - -0.056
   * - C2 (V)
     - 1.1955
     - 1.2310
     - 1.1460
   * - VCASN (V)
     - 2.4651
     - 2.5408
     - 2.3842
   * - PCAS (V)
     - 0.829
     - 0.353
     - 1.329
   * - Vcb of Q1 and Q2 (V)
     - 0.156
     - 0.187
     - 0.111
   * - least saturation margin (mV)
     - 497
     - 206
     - 758

The saturation margin is the least Vds less saturation voltage of the two mirror devices and
the two cascodes. signoff renumbers devices, so the ``dc`` bench takes it from node voltages
and from saturation voltages that the ``saturation`` bench read at each corner on the
schematic (``signoff sim signoff/valgap.toml saturation --schematic --corner ...``): 0.406,
0.338 and 0.499 V for the mirror and 0.327, 0.286 and 0.387 V for the cascodes at typical,
slow_cold and fast_hot. The ``saturation`` bench has no row and CI does not run it. Over the
30 mismatch samples at typical of the last CI run, D1 - PG lies from -7.2 to 11.7 mV and the
least margin is 467 mV.

The cascode bleeds (``xmb1``, ``xmb2``, 0.5u/100u on VCASN) run in triode, with Vds of 1.15 to
1.23 V against a saturation voltage near 1.31 V, and carry 0.75 uA at typical, 0.86 uA at
slow_cold and 0.64 uA at fast_hot, which is 8.6%, 12.2% and 5.7% of the cascode current
(operating points of the ``dc`` deck on the schematic, read by hand). The mirror sets the
cascode currents, so a mismatch between the two bleeds moves the current ratio of Q1 and Q2,
and the model carries it as one of its mismatch terms.

Zero-TC point
-------------

The collector level and the mirror moved VB's zero-TC value, and VREF first rose by 6 mV from
-20 to 85 C (box TC 47 ppm/C at typical, ``temperature`` bench on the schematic). The PTAT share was too large by about 3.6%, so the
trim unit went from 3u/5.8u to 3u/8.8u, which raises R2 at code 16 by 3.6%. The
``temperature`` bench of the last CI run gives 7.9 ppm/C at typical, 18.4 at slow_cold and 19.2
at fast_hot (RC-extracted core), with VREF peaking near 20 C at typical.

Error loop
----------

The error loop is measured at VBG from two AC runs of one deck (``loop_stability``). The
first injects a voltage in series, the second a current into the break node between two 0 V
sources, and ``valgap/measure.py`` combines them as T = (Tv Ti - 1) / (Tv + Ti + 2). At the
first revised cut, the ratio of the impedance driving the break to the one loading it was 87
at 1 Hz, 1.04 at 100 kHz and 3.1 near 6 MHz, so neither injection alone was right anywhere
near the crossover. The buffer loop (``buffer_stability``) is broken at its feedback gate (the
FB port of ``valgap_buffer``), between VREF and the gate, and measured the same way. There the
ratio is small, 0.03 near the crossover and 0.04 near the -180 degree point at slow_cold with
20 pF, but so is the loop gain near the -180 degree point. The voltage run alone, which
``scripts/post_stability.py`` prints beside the figures, reads that gain margin 7 dB high
(31.7 against 24.3 dB) and the phase margins at most 2.3 degrees high (RC-extracted core,
last CI run).

The crossover is set by the D1 stage's gain (about 4), the pair's gm (about 2 uS at 0.5 uA,
3u/60u) and the Miller capacitor (6.9 pF). A 77 kOhm nulling resistor puts a left-half-plane
zero near 340 kHz, which lifts the gain margin past the poles of the D1 stage. The capacitors
from PG (1.5 pF) and D1 (1 pF) to VSS are counted in the D1 stage.

.. list-table::
   :header-rows: 1

   * - Figure (RC-extracted core, last CI run)
     - typical
     - slow_cold
     - fast_hot
   * - error loop phase margin (deg)
     - 61.1
     - 64.4
     - 57.1
   * - error loop gain margin (dB)
     - 14.3
     - 15.1
     - 13.0
   * - error loop crossover (kHz)
     - 148
     - 151
     - 138
   * - buffer phase margin, 20 pF (deg)
     - 76.6
     - 78.0
     - 70.5
   * - buffer gain margin, 20 pF (dB)
     - 26.8
     - 24.3
     - 29.8
   * - buffer crossover, 20 pF (MHz)
     - 1.93
     - 2.43
     - 1.55
   * - buffer phase margin, 40 pF (deg)
     - 63.5
     - 68.5
     - 55.8
   * - buffer gain margin, 40 pF (dB)
     - 32.5
     - 29.9
     - 35.4

The buffer's phase reaches -180 degrees between 21 and 24 MHz at every corner and load. For a
loop whose phase never reaches -180 degrees in the sweep, ``valgap/measure.py`` gives the
attenuation at the end of the sweep as the gain margin, only when the sweep ends at least two
decades above the crossover, and it fails otherwise. On the schematic
the error loop has 3 degrees and 1 dB more margin (64.3 degrees and 15.5 dB at typical), because
the extracted wiring adds capacitance to PG and D1. The 40 pF rows hold the buffer at the top
of the load range that the datasheet states, 10 to 40 pF. With 100 pF its phase margin was
39.0 degrees at fast_hot (first drawn core).

Corner crossings
----------------

``loop_stability``, ``buffer_stability`` and ``startup`` were run once outside CI at the
crossings of the specification's ranges: slow_cold at 3.6 V and fast_hot at 3.0 V
(``signoff sim`` with ``--at vdd``), and the transistor corners against the opposite passive
corners (ss with res and cap bcs, ff with res and cap wcs, each with its own hbt corner and
temperature, from the ``.lib`` lines of copied decks). These runs used the schematic of the
core, before its layout existed. No run stopped and no row was missed. Their buffer figures
come from a voltage injection alone, so their gain margins read high (see the error loop), and
they were not re-run.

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

After the restart was reworked, ``startup_slow`` and ``enable_cycle`` were run once more at the
two supply crossings on the schematic. Every row held. At slow_cold and 3.6 V the largest Vce
on the 1 ms ramp is 1.025 V (0.953 V before the rework), above the 1.0 V design target and
under the 1.2 V limit: trim switch SW4 closes 4.6 us after power-down releases, while the
slower start is still rising, and kicks C2 up by 0.17 V. VBG on that ramp peaks at 1.225 V
(1.488 V before). ``enable_cycle``, which then took each restart's final value from VREF just
before its EN fall and ended at the 10 us low, gave a worst VREF overshoot of 0.60 mV and a
worst error 50 us after a rise of 0.127% at slow_cold and 3.6 V, and 0.02 mV and 0.004% at
fast_hot and 3.0 V. These runs were not repeated with the settled reference.

Noise
-----

The ``noise`` bench gives 39.6 uVrms at typical on the RC-extracted core in the last CI run
(39.2 on the schematic), against 80 uVrms and the 40 uVrms goal of the stretch row. At slow_cold
and fast_hot it gives 32.3 and 51.2 uVrms (``signoff sim``, RC-extracted core), where the
locked row does not apply.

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
Miller capacitor is referred to VSS (46.0 dB at typical with the RC-extracted core, last CI run).

A VDDA step moves the mirror's gates and both drains, and D1 - PG stays at zero only if D1
and PG carry alike capacitance to VSS. With 1.5 pF on PG and 0.45 pF on D1 the rejection at
100 kHz was 39.4 dB, with 1.5 pF on both 51.8 dB but a phase margin of 54.7 degrees at
fast_hot, and with 1 pF on D1 46.2 dB and 58.1 degrees (schematic, scratch copies). The
design uses 1 pF.

The trim switches' gates were at VDDA through their level shifters, so the gate capacitance of
the closed switches coupled VDDA into R2. The output stages of the five trim shifters now run
from VDDO, a copy of VDDA filtered by ``valgap_gate_filter``. With the 720 um switches of the
redrawn core it is three rhigh units of 162 kOhm and four 10 pF cap_cmim units, a time
constant near 19 us (8 kHz) as before, and the five gates sag VDDO by about 14% when EN rises
at code 31. The ``supply_rejection`` bench at code 31 (row ``psrr_100k_code31``, RC-extracted
core, last CI run) gives 47.2 dB at typical, 48.9 dB at slow_cold and 45.8 dB at fast_hot,
within 1 dB of code 16. On the schematic the DC rejection at code 31 is 72.8 dB at typical
against 88.5 dB at code 16, because the switches' on-resistance still follows VDDO at DC.

VREF mismatch
-------------

The ``dc`` bench gives a sigma of 6.96 mV over its 30 samples at typical on the RC-extracted
core in the last CI run (row ``vref_sigma``), and 8.24 mV on the schematic. The npn13G2 floor
for 144 units is about 6.6 mV. The extracted netlist lists its devices in another order and
holds the 52 dummies of the array, so the same seeds draw other samples than on the
schematic, and a 30-sample sigma has a spread of about 13%.

``make dc100`` runs 100 samples at typical outside CI. On the RC-extracted core every sample
ran, with no operating point through ngspice's transient fallback. The sigma is 7.27 mV
(VREF from 1.1840 to 1.2209 V), D1 - PG lies from -11.0 to 14.0 mV, the least saturation
margin from 464 to 526 mV, Vcb of both groups from 0.146 to 0.165 V, and the operating point
agrees with the transient within 0.086 to 0.095 mV. In the third review's run of the earlier
bench, whose transient met an EN fall, sample 84 of 100 had stopped with a time step too small.
The transient now starts from every supply at 0 V and meets no EN fall.

On the first drawn core (capacitance only), the 30 samples gave 6.78 mV at slow_cold and
9.50 mV at fast_hot (``signoff sim signoff/valgap.toml dc --corner slow_cold,fast_hot``). The
row holds at typical only, and the fast_hot figure leaves little margin there.

Start-up over mismatch
----------------------

The ``startup`` bench was run once outside CI over 30 fixed-seed mismatch samples at typical
on the schematic (``signoff sim signoff/valgap.toml startup --corner typical --samples 30``),
before the restart was reworked and before the core was redrawn.
Every sample started from the 10 us ramp and after the EN toggle. VREF just before EN fell lay
from 1.1873 to 1.2142 V (sigma 7.5 mV), the settle figure was at most 0.022%, the largest
collector-emitter voltage was 0.874 V and the lowest collector voltage was -0.173 V.

Restart
-------

On the first drawn core VBG overshot to 1.5 to 1.6 V on every start. While HOLD was high the
start-up pulled the amplifier's second-stage gate (X) hard to VSS, so the output stage drove
VBG up at 0.4 to 0.6 V/us, and the sense node, slowed by 0.9 pF to stop a chatter on the 1 ms
ramp, released 1.5 to 2 us late. After EN was low for 1 us, VREF peaked at 1.306 V at
typical, because the filter still held its charge.

The restart now works on VBG itself:

- HOLD pulls X through a 0.75 uA limit (``xmh`` as a switch over ``xmhl``), below the pair's
  1 uA, so VBG rises at about 0.1 V/us over the Miller capacitor and the loop can still win.
- A follower (``xmf``, fed from PDB, biased from HOLD) holds X near its balance level while
  HOLD is high, so the output stage sources at most about 6 uA net and VBG stops near 1.1 to
  1.2 V even without the pair. X then needs no recovery at the release.
- The start-up sense has hysteresis in place of its capacitor: a 0.125 uA sink always and
  0.375 uA more while HOLD is high, so HOLD releases near 42% of the branch current and
  returns only below about 10% or in power-down.
- A PMOS in the filter (``xmr``, 120u/0.5u, gate on VBG, source on the filter output)
  returns the filter's output toward VSS while VBG is held low, because the buffer restarts
  VREF from VSS and overshoots its input by up to 0.19 V.

The ``enable_cycle`` bench starts the macro from 0 V, holds EN high for 300 us and takes the
settled VREF from the 5 us before EN first falls. The run stops if that value still moves by
more than 0.001% over the 20 us before. EN is then low for 50 ns, 1 us, 3 us, 10 us and
100 us, each followed by 100 us with EN high, and every restart is judged against the settled
VREF. A restart that is not within 0.1% at the end of its window stops the run, so its rows
fail with no figure.

The figures below come from ``enable_cycle`` in the last CI run (RC-extracted core), its
planted fault included, unless they say otherwise. The settled VREF moves by at most 1 uV, the
resolution of that measurement, at any corner. At slow_cold the output filter's time constant
is near 8 us (7.7 to 7.9 us, fitted to VREF's settling after the 100 us low in one ``signoff
sim`` run of the bench at slow_cold with VREF written out, outside CI), so each restart is back
within 0.0006% of the settled VREF before the next EN fall, and none carries the one before it.
In power-down VBG is held low and the filter's capacitor discharges through its resistor, so a
100 us low is twelve of those time constants at slow_cold, and a longer low restarts from the
same state. The table gives the worst of the five restarts. The planted fault
``tests/faults/hold_pull_unlimited.patch`` pulls X straight to VSS again. It lifts VBG to
1.457, 1.550 and 1.409 V (typical, slow_cold, fast_hot) while VREF moves by under 1 mV, because
the filter return hides VBG's overshoot from VREF, so the fault is caught by
``enable_vbg_peak`` (at most 1.35 V).

.. list-table::
   :header-rows: 1

   * - Figure (worst of the five restarts)
     - typical
     - slow_cold
     - fast_hot
     - Row
   * - VREF peak less its settled value (mV)
     - 0.015
     - 0.006
     - 0.047
     - ``enable_overshoot``, 10 max
   * - error 50 us after the rise (%)
     - 0.006
     - 0.222
     - 0.001
     - ``enable_settle``, 1 max
   * - VBG peak (V)
     - 1.254
     - 1.276
     - 1.263
     - ``enable_vbg_peak``, 1.35 max
   * - time to 0.1% after the rise (us)
     - 37.3
     - 56.2
     - 22.2
     - printed
   * - largest Vce (V)
     - 0.891
     - 0.972
     - 0.785
     - printed

The error 50 us after a rise grows with the low time, because a longer low leaves less charge
on the filter. At slow_cold (same run) it is 0.047, 0.097, 0.126, 0.178 and 0.222% after the lows of
50 ns, 1 us, 3 us, 10 us and 100 us, set by the filter's own time constant at the worst-case
passives. At typical it is at most 0.006% and at fast_hot 0.001%. On both supply ramps
(``startup`` and ``startup_slow``, last CI run) VBG now peaks at 1.215 V or less (1.220 V at
fast_hot on the 10 us ramp) against 1.469 V before, and VREF's peak after the ramp up is its
settled value within 0.3 mV. On the 10 us ramp down VREF rises to 1.229, 1.237 and 1.205 V
while the supply collapses, as it did before the rework (1.231 V at typical). On the 1 ms
ramp at slow_cold HOLD releases once, at VDDA near 2.11 V, and never toggles (schematic).

Drawn core
----------

``scripts/draw_core.py`` draws ``valgap_core`` from the kit's device cells into
``build/valgap_core.gds`` (``make layout``), with the placement, cut-array and label helpers of
``scripts/layout_kit.py``. The core is 400.8 by 204.2 um (81,853 um2). From left to right:

.. list-table::
   :header-rows: 1

   * - Group
     - Contents
   * - resistor block
     - the R1 and R2 row on top (R1 R1 R2 R1 R1 R1 R1 R2 R1 R1 between two dummies), and below
       it five trim rows, bit 0 (16 units) to bit 4 (1 unit), each between Metal1 buses, with
       dummies at its ends and its switch in two 360 um halves on either side
   * - npn13G2 array
     - 14 by 14 kit cells, Q2 at the centres of sixteen 3 by 3 tiles, a ring of 52 dummies on
       VSS, the same five tracks over every row (VB, C1 and C2 on Metal2, EQ1 and E on Metal3)
   * - narrow row
     - R4 (2 units) in the centre, R5 (13 units) on either side, RDP (21 units) at both ends,
       dummies at the ends
   * - mirror column
     - mirror and input pair, each stacked ABBA with a dummy at each end
   * - below the channel
     - cascodes side by side, bleeds, power-down pulls, the PG and D1 capacitors

Metal4 tracks in a channel, cut to their spans, carry the nets between the groups, with PG
and D1 between VSS tracks and every PG or D1 strap between two VSS straps. Every pin lies on
the boundary on Metal3 or above. Every dummy has each terminal on its supply, and
``make core-figures`` lists any net of the extracted netlist with no DC path to a port.

Wiring
~~~~~~

``make core-figures`` extracts the core with wire and via resistance (``signoff extract``) and
solves the wire network of each arm with the arm's rppd units at their nominal value, against
the same network with the wires shorted. A unit current enters at EQ1 and E and leaves at VSS,
so R2's arm is V(EQ1) - V(E) and R1's arm is V(E)/2. The figures are at code 16 and typical.

.. list-table::
   :header-rows: 1

   * - Figure
     - first drawn core
     - redrawn core
     - budget
   * - wiring in R2's arm (ohm)
     - 249
     - 3.50 (513 ppm)
     - 0.1% of the arm, about 6.8
   * - wiring in R1's arm (ohm)
     - 243
     - 12.48 (512 ppm)
     - 0.1% of the arm, about 24
   * - change of R1/R2 from the wiring (ppm)
     -
     - 0
     - both arms alike per ohm
   * - worst closed switch with its wiring (ohm)
     -
     - 3.70 / 3.64 / 3.83
     - a tenth of a code step, 4.9
   * - trim bits 0 to 4 with wiring (ohm)
     - 26.5 / 60.8 / 153.7 / 347.5 / 759.9
     - 46.30 / 95.40 / 193.38 / 389.41 / 781.78
     - nominal 46.84 / 95.73 / 193.57 / 389.30 / 780.77
   * - wire resistors in the netlist
     - about 2,500
     - 1,662
     -

The worst closed switch is switch 0 at typical, slow_cold and fast_hot: the switch alone
(2.19, 2.13 and 2.32 ohm) plus its wiring (0.68 ohm), taken 20/9 times at its worst. Q2's
emitter lead between its trunk and E is drawn 12 um long and 0.30 um wide on purpose. It
carries only Q2's current, so it moves resistance from R2's arm into R1's at half the weight,
and it brings both arms to the same wiring per ohm. Magic gives the wires inside the npn13G2
array no resistance, because each unit's terminals land on its net's pin node, so the array's
own emitter leads are not in these figures. A hand estimate puts both groups' leads near
0.57 ohm after the emitter row tracks were widened.

The ``trim`` bench of the last CI run holds every step of codes 0 to 31 within 0.77 to 1.26
times the mean step at every corner (row ``trim_step_spread``). On the first drawn core the
step from code 15 to 16 was 3.8 mean steps.

Signed off with the wires counted, the core moves VREF and the box TC by little against its
capacitance-only extraction. Both columns come from ``signoff sim`` of ``function`` and
``temperature`` on the same GDS, the second from a scratch copy of the configuration with
``parasitics = "c"``.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
     - fast_hot
   * - VREF, RC-extracted (V)
     - 1.20077
     - 1.20612
     - 1.19437
   * - VREF, capacitance only (V)
     - 1.20061
     - 1.20597
     - 1.19421
   * - box TC, RC-extracted (ppm/C)
     - 7.89
     - 18.42
     - 19.24
   * - box TC, capacitance only (ppm/C)
     - 7.76
     - 18.56
     - 19.03
   * - first drawn core, VREF with wires (V)
     - 1.1895
     - 1.1974
     - 1.1796
   * - first drawn core, box TC with wires (ppm/C)
     - 36.9
     - 12.4
     - 54.4

Ties, matching and rules
~~~~~~~~~~~~~~~~~~~~~~~~

Every npn13G2 ring is contacted and strapped to VSS on Metal1, once per unit in four rows
placed symmetrically about the array's centre, so every unit lies within about 11 um of a
contact. The project's LU.b check (``valgap/layout_rules.py``) counts only p+ diffusion with a
contact and Metal1 that reaches a VSS label. A test layout of a bare kit npn13G2 cell, whose
p+ ring has no contacts, fails it, and so do a contacted tie with no label and one on VDDA.
``make layout`` runs the check on the core: no violation of LU.b or of the wide-metal spacing
rules.

Computed from the GDS by ``make core-figures``, Q1 (128 units) and Q2 (16 units) share one
centroid to 0.001 um. Their second moments about it are 538.7 and 606.6 um2 (Q1, x and y) and
505.0 and 568.7 um2 (Q2), a ratio of 0.94, as near as the tiling allows. Every unit of both
groups carries the same metal: Metal1 covers 0.250 of each unit, Metal2 0.253 and Metal3 0.284,
with no Metal4 or Metal5. In the R1 and R2 row both groups are centred on slot 5.5, with second
moments of 140 um2 (R1) and 100 um2 (R2) computed from the slot order.

``signoff run signoff/valgap_core.toml`` passes in the last CI run: no DRC error in the kit's
deck, an LVS match, and ``core_vref`` met on the RC-extracted core at 1.2008, 1.2061 and
1.1944 V. The kit's full DRC with density and antenna rules (``run_drc.py`` with
``--density_thr=1 --antenna --mp=1``, one run, 31 s) finds no error but the 9 global density
rules AFil.g, GFil.g, M1.j to M5.j, TM1.c and TM2.c (Activ 10.6%, GatPoly 5.3%, Metal1 13.8%,
Metal2 4.9%, Metal3 8.1%, Metal4 7.1%, Metal5 5.2%, TopMetal1 3.2%, TopMetal2 0%), and no
antenna error. Density belongs to the whole drawn macro,
which will carry its own fill. A first redraw had Ant.b errors at the two PD pull gates on the
long PD track. The PD strap now reaches the track only through Metal5.

Magic's netlist writes each npn13G2 without the schematic's ``selft=0``, so the extracted
core runs with the kit's self-heating. The ``function`` decks of the last CI run were rerun
by hand with ``selft=0`` added to the 196 npn13G2 lines: VREF rose by 0.06, 0.05 and 0.07 mV
at typical, slow_cold and fast_hot.

Not checked on the drawn core: metal density and fill (recorded only), and the resistance of
the wires inside the npn13G2 array (estimated by hand). The trim units sit in rows of their
own beside their switches rather than between the R1 and R2 units, because the closed switch
with its wiring must stay under a tenth of a code step. PG and D1 are not shielded inside the
device groups (the mirror's Metal2 drain lines, the pair's gate line, the capacitor landings),
and where a D1 strap crosses the PG track they overlap over about 0.6 um2.

Testbench run time
------------------

The last CI run (``.ci/run`` on a clean clone with an empty HOME, 8 cores) took 16 minutes
(983 s wall; its user time was not recorded), of which the ``signoff/valgap.toml`` rows took
589 s and its four planted faults 328 s. A later clean-clone run, of commit 871c9d2 with the
same blocks and benches, took 809 s (rows 471 s, faults 282 s); its bench times and figures
were not kept. The table gives the wall time of each bench's runs, summed
over its corners, from the run folders' time stamps.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Time (s)
   * - trim
     - 3
     - 691
   * - dc (3 corners and 30 samples at typical)
     - 33
     - 714
   * - startup
     - 3
     - 555
   * - startup_slow
     - 3
     - 507
   * - enable_cycle
     - 3
     - 480
   * - temperature
     - 3
     - 105
   * - buffer_stability (20 and 40 pF)
     - 6
     - 181
   * - loop_stability
     - 3
     - 83
   * - supply_rejection (codes 16 and 31)
     - 6
     - 65
   * - function
     - 3
     - 46
   * - noise, no_vddd
     - 4
     - 27

The ``trim`` bench is the longest single run (276 s at slow_cold and 226 s at fast_hot), because
each of its 32 operating points starts from the enabled state's nodesets. Before the benches
were shortened, a whole run of ``signoff/valgap.toml`` on the RC netlist of the first drawn
core took 42 minutes.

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
     - the core's own rppd instances and switches, cut out of the netlist under test with the
       wire resistors joined to them, and biased at the macro's operating levels over
       temperature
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
from the two units. With it the largest difference over -20 to 85 C is 0.133 mV at typical,
0.099 mV at slow_cold and 0.211 mV at fast_hot (``model`` bench of the last CI run,
RC-extracted core). The fit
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
The model's sigma of VREF at 27 C is 6.89 mV at typical (``model`` bench) against 6.96 mV
from the ``dc`` bench's 30 samples and 7.27 mV from 100 samples (``make dc100``) on the
RC-extracted core. The model leaves
out the cascodes and the VCASN replica. The mean plus three sigma of the box TC is 50.4, 66.7
and 65.5 ppm/C at the three corners (stretch row ``tc_3sigma``, at most 100, ``model`` bench
of the last CI run).

The noise budget runs at typical, where the noise row holds, in the ``model`` bench of the
last CI run (RC-extracted core); the table gives its figures. Each flicker group is the power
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
     - 1605
     - 113
     - 10.7
   * - rppd of R1, R2 and trim, flicker
     - 166
     - 17
     - 2.3
   * - amplifier loads and turn-down mirrors, flicker
     - 1441
     - 120
     - 10.9
   * - core white noise (shot noise, resistors, the amplifier through the D1 stage)
     - 210
     - 151
     - 32.7
   * - filter resistor
     - 66
     - 66
     - 12.9
   * - buffer with its bias
     - 405
     - 43
     - 9.3
   * - sum of the groups
     -
     -
     - 39.5
   * - whole macro, same run
     -
     -
     - 39.6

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
   with a smaller maximum step. Absolute tolerances ten times looser than ngspice's defaults
   (abstol 1e-11, vntol 1e-5) cleared it on the extracted core but not on the schematic, and a
   tighter truncation-error control (trtol 1) cleared both, so the deck sets all three. A
   looser relative tolerance (reltol 1e-3) also passed on the extracted core, and was not taken.

NaN in the npn13G2 self-heating on the 1 ms ramp
   In the CI run of commit f2ce051, ``startup_slow`` stopped at typical on the RC-extracted core
   with a time step too small at 530.4 us, in a Q1 unit. Here it ran through, but the same deck
   with VDDA at 3.4 V stopped the same way at 535.0 us. At that time VDDA is near 1.8 V, VDDD
   near 0.64 V, PD has just fallen and the core is starting. The extracted units keep the
   kit's self-heating, and ngspice's limiter of a unit's temperature replaces a NaN by zero
   only once in a run, and the deck spends that once at its operating point, where ngspice
   prints its NaN notice. A copy of ngspice patched to test every call (used for this
   diagnosis only) counted 1,144 NaN temperatures at the operating point, none up to 534.9 us
   and 162,720 in the failing step, so a Newton iterate of the starting core drives a unit's
   temperature to NaN and no time step recovers.
   Copies of the deck were run in plain ngspice to 600 us at typical: VDDA at 25 values from
   3.0 to 3.6 V, and eight temperatures from 0 to 70 C at five VDDA values (65 runs), also
   with trtol 7 as a stress that makes the stop more frequent. As set then, 2 of the 65
   stopped; with trtol 7, 16.
   With trtol 7: ``selft=0`` added to the 196 extracted units (a scratch copy) left 1 stop, at
   a VSS node; KLU off, a 50 ns maximum step and a 1 TOhm shunt at every node left stops in 4
   of 20, 5 of 27 and 9 of 43 runs (those families were stopped before all 65 had run). Of
   the 16 stopping cases, gmin 1e-10 left 10, trapezoidal integration 3, and first-order
   integration (maxord 1) none, at twice the run time. reltol 1e-5 left 1 of the 65 with
   trtol 7 and none of the 65 with trtol 1, nor any of 8 runs at slow_cold and fast_hot (VDDA
   3.0 to 3.6 V, where the deck as set then did not stop either), so the deck now sets reltol
   1e-5. The deck as committed, run whole (to 2261 us) at typical with VDDA at 13 values from
   3.0 to 3.6 V and at 0, 50 and 70 C with VDDA 3.0, 3.3 and 3.6 V (22 runs), did not stop.
   The other start-up benches raise VDDD in 1 or 10 us, so their core starts with VDDD near
   its full value. Copies of ``startup``, ``enable_cycle``, ``function`` and ``no_vddd`` at
   typical, as committed and run whole over the same 22 cases, did not stop either.
   In the waveforms of ``startup_slow`` at typical with VDDA 3.3 and 3.4 V, PD fell when VDDD
   reached 0.63 V, rose again, up to 0.47 V, for about 0.1 us as the core started, and fell
   for good; VBG rose to 0.37 V, fell back to 0.17 V and then rose to its value. The rows
   hold, and the cause of the PD glitch (the level shifter's input is VDDD's logic at
   0.63 V) was not traced.

Solver stop in a mismatch sample
   One of the 30 ``dc`` samples at fast_hot on the schematic stopped with a time step too
   small when EN fell, in the trim gate filter, and trtol 1 fixed it. With trtol 1, sample 84
   of 100 at typical stopped at the same edge. The ``dc`` transient now starts from every
   supply at 0 V with EN rising after them, so it meets no EN fall, and trtol 1 is gone. All
   100 samples run (``make dc100``).

Buffer gain margin
   The buffer's gain margin was 4.6 dB at slow_cold. Its input pair (160u/10u at 1.5 uA) had a
   transit frequency near 1 MHz, below the 2.5 MHz crossover, while the 32 kOhm nulling
   resistor held the gain near 0 dB past the crossover. In testbenches of the buffer alone,
   shortening the pair alone to l = 5 um gave 14.3 dB, raising the mirror pole gave 3.1 dB,
   halving the nulling resistor 10.4 dB and doubling the Miller capacitor alone 5.1 dB. The
   pair is now 160u/4u at 3 uA each, the tail and the Miller capacitor are doubled and the
   mirror is 8u/20u, which gives 24.3 to 29.8 dB with 20 pF, from a voltage and a current
   injection at the feedback gate.

Gain margin of a loop without a phase reversal
   Read from a voltage injection alone, the buffer's phase at fast_hot stopped near -130
   degrees, and the first gain margin code failed for want of a -180 degree point. It now reports the attenuation at the end of the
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
   gmin stepping. The ``trim`` bench solved ``.op`` once for each of the 32 codes after
   ``alterparam`` and ``reset``. On the RC-extracted core that took up to 475 s at slow_cold,
   so the harness now sets the code with one source, and the bench alters it and solves
   ``.op`` from the enabled state's nodesets for each code. A ``.dc`` sweep of that source
   stuck for over 15 minutes at fast_hot where the level shifters flip, and a transient
   staircase left 0.1 to 0.4 mV errors at 30 us a code, because the gate filter settles slowly.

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

Wire resistance of the first drawn core
   Extracted with wire and via resistance, the first drawn core added 243 ohm to R1's arm and
   249 ohm to R2's at code 16, through single Via2 and Via3 cuts and 0.4 um Metal2 trim tracks
   up to 165 um long. VREF fell 11 mV, the box TC at fast_hot rose to 54.4 ppm/C and the step
   from code 15 to 16 was 3.8 steps. The core was redrawn to a wiring budget with arrays of
   cuts, wide buses and the switches beside their segments (see the drawn core), and both
   configurations now sign it off with ``parasitics = "rc"``.

Uncontacted rings taken for ties
   The kit's npn13G2 cell carries a p+ ring without contacts, and the project's LU.b check took
   it for a substrate tie, so 64 units lay more than 20 um from a real tie. The check now
   counts only contacted p+ on a VSS net, and every ring in the array is contacted.

Floating dummies
   In the first redraw the R1 and R2 row's end dummies and two trim dummies were shorted onto
   themselves with no path to a supply, and the pair's dummies sat on TAIL. ngspice's KLU
   solver reported a singular matrix at one of them, and a ``temperature`` sweep at typical
   landed on a wrong state at 10 C (VREF 0.936 V) next to it. Every dummy now has its terminals
   on its supply, and ``make core-figures`` fails on a net with no DC path to a port.

Simulation cost of the first redraw
   The first redraw's trim buses were Metal1 to Metal3 bands joined by via arrays. Their mesh
   gave 4,154 wire resistors and made the ``function`` bench 3 to 4 times slower than on the
   first drawn core, with most of the time in factoring the matrix. Buses on Metal1 alone, cuts
   only at real layer changes and fewer ring contacts brought the netlist to 1,662 resistors.

Operating points on the RC-extracted core
   The extracted npn13G2 units keep the kit's self-heating, and ngspice reports a NaN in the
   self-heating limiter on the first Newton iteration. With VDDA up and EN low the ``function``
   bench's operating point then failed at typical, and at slow_cold it converged only through
   ngspice's transient fallback. Benches that run a transient now start from every supply at
   0 V, and the benches that need the enabled state share nodesets of top-level nets
   (``benches/enabled.sp``) with ``noopiter`` and a gmin step of 2. No run of the last CI run
   or of ``make dc100`` reached the transient fallback.

KLU and the enabled state
   KLU ran the transients 3 to 7 times faster with the same figures, but an operating point of
   the enabled macro failed with it on a netlist that differed only by 0 V sources at two
   gates. KLU is set only in decks whose operating point is taken with every supply at 0 V.

Gate filter too slow after the switches widened
   The trim switches doubled to 720 um to meet a tenth of a code step, and the gate filter's
   capacitor was quadrupled to hold VDDO's sag, with its 1.9 MOhm kept. The time constant rose
   to 76 us, so 60 us after a start at slow_cold VDDO had not closed SW4 and VREF sat 42 mV low
   (``settle`` 3.3% on the ``startup`` bench, RC-extracted core). The resistor is now a
   quarter, which keeps the time constant near 19 us (``settle`` 0.12%).

Static current with the gate filter charging
   The ``no_vddd`` bench read the VDDA current 80 us after the ramp, while the larger gate
   filter was still charging, and gave 0.23 uA at slow_cold. It now reads it 180 us after the
   ramp (0.008 uA).

VBG overshoot on every start
   The start-up pulled the second-stage gate hard to VSS, so VBG rose at 0.4 to 0.6 V/us and
   overshot to 1.5 to 1.6 V. After a short EN low the filter still held its charge, and VREF
   peaked at 1.306 V at typical. Cutting part of the output stage's source while HOLD was high
   starved VBG at 0.85 to 0.9 V for about 2 us while the filter charged, X fell to VSS, and
   VBG overshot to 1.39 to 1.47 V after the release. A current-limited pull with a follower
   floor on X replaced both (see the restart).

Buffer overshoot on a charged filter
   With VBG bounded, VREF still reached 1.31 V after a 50 ns EN low at typical while VBG never
   passed 1.27 V: the buffer restarts VREF from VSS and overshoots its input by 0.17 to 0.19 V.
   A PMOS now returns the filter's output toward VSS while VBG is held low. At 40u/0.5u it
   left 12.5 mV of overshoot at slow_cold after 50 ns, so it is 120u/0.5u. Its leakage holds
   the output 0.14 mV below VBG at fast_hot and raised the box TC there from 18.62 to
   19.82 ppm/C (``temperature``, schematic, before the redraw).

Solver stop at the hysteresis switch
   The start-up's hysteresis switch first sat at the drain of its sink, and ngspice stopped
   with a time step too small at the release at fast_hot. It now sits at the source, and a
   20 fF wire load on SENSE cleared the same stop at typical.

Restart check stopped the run
   The first ``enable_cycle`` stopped the run when a restart was not within 0.1% at the end of
   its window. On the RC-extracted core at slow_cold the first start had not settled by the
   first EN fall, because the slow gate filter above held R2 high, and the run gave no
   figures. The gate filter's fix settled it.
