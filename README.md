# Valgap

Valgap is a low-noise 1.2 V bandgap reference for IHP SG13G2, built as a hard macro for the
column ADCs of an image sensor. It is a Brokaw cell of two npn13G2 groups at an emitter-area
ratio of 1:8 (16 and 128 unit devices), loaded by an sg13_hv PMOS mirror through NMOS
cascodes. A two-stage Miller error amplifier senses the mirror's two drains (D1 against PG)
with an NMOS pair inside the core and drives the bases through a divider. The reference is
low-pass filtered by an rhigh and cap_cmim section of about 5 us before a unity-gain buffer
drives the 20 pF reference line, because output noise lands on every column code. A mirror of
the core current gives a 5 uA PTAT output. The macro runs from VDDA of 3.0 to 3.6 V over -20
to 85 C and takes its enable and trim code from 1.2 V logic. After any EN low time it
restarts without overshoot, because the start-up raises VBG through a current limit. The core
is drawn by a script and signed off on its layout extracted with wire and via resistance.

```
 IBIAS 2 uA ──► bias ──► VCASN (replica on VBG), PCAS, amplifier and buffer currents
                  │
 VDDA ──► PMOS mirror (PG) ─────────────► ptat_mirror ──► IPTAT (5 uA)
             D1 ──RDP── PG
          NMOS cascodes (VCASN)      start-up ──► pulls the amplifier until the core conducts
             C1        C2
          Q1 128 units  Q2 16 units
          R2 + trim       │
             └──── E ─────┴── R1 ── VSS
          VB ◄── R4/R5 ◄── error_amp (D1, PG) ──► VBG 1.2 V
                                                   │
                            filter (261 kOhm, 20 pF) ──► buffer ──► VREF (20 pF)
 EN, TRIM0..4 (1.2 V) ──► control ──► level shifters (6) ──► PD, PDB, trim switches
 VDDA ──► gate filter (486 kOhm, 40 pF) ──► VDDO, the trim switches' gate supply
```

## Results

The figures come from `signoff run signoff/valgap.toml` at trim code 16 in the last CI run
whose figures were recorded (`.ci/run` on a clean clone of commit 530406e; the commits after
it change no block or limit, and the one bench change, a tighter relative tolerance in
`startup_slow` (commit 5c64b1d), gave that bench's figures unchanged to the digits below when
rerun at the three corners; the last CI run, of commit 8cf761b, gave the same RC figure for
every row of the table that is a row of that configuration), where the core is simulated from its layout extracted
with wire and via resistance ("RC"), and from `signoff sim` of the same benches with `--schematic`
("sch", kit models, junction areas on every MOS, estimated wire loads on the blocks that are not
drawn). The other blocks are schematics in both. The mismatch and noise rows hold at typical
only. The drawn core passes `signoff run signoff/valgap_core.toml`: no DRC error, an LVS
match, and VREF on the RC-extracted core of 1.2008, 1.2061 and 1.1944 V (row core_vref).

| Row | Limit | typical sch / RC | slow_cold sch / RC | fast_hot sch / RC | Bench |
|---|---|---|---|---|---|
| VREF (V) | 1.17 to 1.23 | 1.2007 / 1.2008 | 1.2060 / 1.2061 | 1.1943 / 1.1944 | function |
| Box TC, -20 to 85 C (ppm/C) | 50 max | 7.7 / 7.9 | 18.6 / 18.4 | 19.0 / 19.2 | temperature |
| VREF mismatch sigma, 30 samples (mV) | 10 max | 8.24 / 6.96 | | | dc |
| Output noise, 10 Hz to 100 kHz (uVrms) | 80 max, 40 goal | 39.2 / 39.6 | | | noise |
| DC supply rejection (dB) | 50 min | 88.5 / 88.4 | 90.1 / 90.0 | 85.9 / 85.8 | supply_rejection |
| Rejection at 100 kHz, stretch (dB) | 30 min | 46.6 / 46.0 | 48.3 / 47.8 | 46.2 / 45.3 | supply_rejection |
| Rejection at 100 kHz, code 31 (dB) | 30 min | 47.7 / 47.2 | 49.4 / 48.9 | 45.9 / 45.8 | supply_rejection |
| Settling 50 us after a 10 us ramp (%) | 1 max | 0.045 / 0.044 | 0.121 / 0.124 | 0.017 / 0.016 | startup |
| Settling after a 1 ms ramp (%) | 1 max | 0.0013 / 0.0012 | 0.0023 / 0.0022 | 0.0003 / 0.0003 | startup_slow |
| Largest npn13G2 Vce, 10 us ramps (V) | 1.2 max | 0.892 / 0.891 | 0.972 / 0.972 | 0.787 / 0.785 | startup |
| Lowest collector voltage, 10 us ramps (V) | -0.2 min | -0.166 / -0.165 | -0.130 / -0.123 | -0.161 / -0.158 | startup |
| VREF above its settled value after an EN low of 50 ns to 100 us (mV) | 10 max | 0.016 / 0.015 | 0.006 / 0.006 | 0.048 / 0.047 | enable_cycle |
| Error 50 us after an EN rise, against the settled VREF (%) | 1 max | 0.006 / 0.006 | 0.219 / 0.222 | 0.001 / 0.001 | enable_cycle |
| VBG peak after an EN rise (V) | 1.35 max | 1.247 / 1.254 | 1.271 / 1.276 | 1.258 / 1.263 | enable_cycle |
| Supply current (uA) | 100 max | 64.2 / 64.2 | 59.1 / 59.1 | 71.3 / 71.3 | function |
| IPTAT, pin at 0 and 1.5 V (uA) | 3.5 to 7.0 (4.75 to 5.25 at typical) | 4.98 / 4.99 | 3.97 / 3.98 | 6.39 / 6.40 | function |
| D1 - PG, nominal (mV) | -50 to 50 | 0.010 / 0.008 | 0.049 / 0.048 | -0.053 / -0.056 | dc |
| Mirror and cascode saturation margin (mV) | 100 min | 497 / 497 | 206 / 206 | 759 / 758 | dc |
| Collector less base, Q1 and Q2 (V) | 0 to 0.25 | 0.156 / 0.156 | 0.187 / 0.187 | 0.112 / 0.111 | dc |
| Error loop phase margin (deg) | 45 min | 64.3 / 61.1 | 67.9 / 64.4 | 59.9 / 57.1 | loop_stability |
| Error loop gain margin (dB) | 10 min | 15.5 / 14.3 | 16.1 / 15.1 | 14.1 / 13.0 | loop_stability |
| Buffer phase margin, 20 pF (deg) | 45 min | 76.6 / 76.6 | 78.0 / 78.0 | 70.5 / 70.5 | buffer_stability |
| Buffer gain margin, 20 pF (dB) | 10 min | 26.8 / 26.8 | 24.3 / 24.3 | 29.8 / 29.8 | buffer_stability |
| Buffer phase margin, 40 pF (deg) | 45 min | 63.5 / 63.5 | 68.5 / 68.5 | 55.8 / 55.8 | buffer_stability |
| Buffer gain margin, 40 pF (dB) | 10 min | 32.5 / 32.5 | 29.9 / 29.9 | 35.4 / 35.4 | buffer_stability |
| Trim span, codes 0 to 31 (mV) | 60 min | 107.4 / 107.4 | 89.9 / 89.9 | 129.2 / 129.2 | trim |
| Trim steps against the mean step | 0.5 to 1.5 | 0.78 to 1.23 / 0.77 to 1.25 | 0.79 to 1.23 / 0.78 to 1.24 | 0.78 to 1.24 / 0.77 to 1.26 | trim |
| VREF with VDDD absent (V) | 0.05 max | 0.000 / 0.000 | 0.000 / 0.000 | 0.000 / 0.000 | no_vddd |
| Model less transistors, -20 to 85 C (mV) | 1.5 max | - / 0.133 | - / 0.099 | - / 0.211 | model |
| Box TC mean plus three sigma, model (ppm/C) | 100 max, stretch | - / 50.4 | - / 66.7 | - / 65.5 | model |
| Logic bench failures, unknown outputs while disabled | 0 max | 0, 0 | | | logic (Icarus) |
| Routed logic: setup slack, hold slack (ns), violations | 0 min, 0 min, 0 max | 7.46, 0.23, 0 | | | flow (slow and fast Liberty corners, 5% derate) |

Over the 30 mismatch samples at typical (RC-extracted core), D1 - PG stays within -7.2 to
11.7 mV and the least saturation margin is 467 mV. Over 100 samples (`make dc100`) the sigma
is 7.27 mV. The core's wiring is inside its budget, read from the RC-extracted netlist by
`make core-figures`: 3.50 ohm in R2's arm and 12.48 ohm in R1's (513 and 512 ppm, so R1/R2 is
unchanged), and at most 3.83 ohm for a closed trim switch with its wiring against a tenth of a
code step (4.9 ohm). The model rows come from the `model` bench, which fits the Python model
(`valgap/model.py`) to npn13G2 unit runs at each corner and compares it with the whole macro,
so they exist for the extracted core only. Its noise budget at typical adds up to 39.5 uVrms
against the macro's 39.6 uVrms. `signoff run signoff/valgap.toml` ends in `SIGNOFF PASS` with
all four planted faults of that configuration caught, and that CI run took 16 minutes on
8 cores (later ones: commit 871c9d2, 13.5 minutes; commit 8cf761b, 15.8 minutes). The only open item, printed by every
run from `signoff/pending`, is the curvature-corrected variant, which is not built yet.

## Getting started

The project needs the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice with the kit's OSDI models,
Yosys with `read_slang`, Icarus Verilog, the OpenROAD flow scripts under `$FLOW_HOME` with
their ihp-sg13g2 platform, Python 3.11 with the packages of `requirements.txt` (among them the
`klayout` module that draws the core), and `signoff`, the sign-off tool of the project. signoff
judges every bench against the specification's limits. Only a run whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list.

Two commands do all the set-up and the work on a fresh machine:

```
make sim     # whole macro at typical: prints VREF, IPTAT and the supply current
make test    # pytest, then signoff run on every configuration in signoff/
```

`make test` keeps each configuration's output in `build/ci/`. When a configuration fails, it
prints again at its end the checks and items that did not pass, and the last lines of the run
logs that they name, so that the end of a long log says what failed. The packages of
`requirements.txt` are pinned to the versions with which the last CI run passed.

Both draw the core first (`make layout`, which writes `build/valgap_core.gds` with
`scripts/draw_core.py` and runs the project's own LU.b and wide-metal spacing check on it).
`make netlists` regenerates the control netlist from `rtl/valgap_control.sv` and the probed
top levels of the stability benches. `make plots` redraws the datasheet plots from the last
signoff run and the picture of the drawn core, and `make sweeps` runs the temperature and
rejection benches at trim code 31, outside CI. `make core-figures` extracts the drawn core with
its wiring and prints each arm's wire resistance, the closed switches, the trim bit weights,
the centroids and moments of Q1 and Q2, and any net without a DC path. `make dc100` runs 100
mismatch samples of the `dc` bench at typical, outside CI. `make model`, `make logic` and
`make flow` run the model bench at typical, the Icarus bench of the control logic and its
OpenROAD flow on their own.

## Layout of the repository

| Path | Contents |
|---|---|
| `blocks/` | one SPICE file for each leaf cell, the top level `valgap.sp` and the generated control netlist |
| `rtl/` | control logic in SystemVerilog |
| `benches/` | ngspice testbenches, the shared chip harness, the generated probed top levels and the Icarus testbench of the control logic |
| `valgap/` | measurement code (raw-file reader, box TC, noise integral, loop gain by double injection, loop margins, layout rules, wiring of the extracted core, array geometry, connectivity), the reference model and the netlist edits of the model bench |
| `scripts/` | core layout and its shared kit helpers, layout rule check, core figures, control synthesis, probed top generator, model bench, logic bench, flow script, post-processing and plots |
| `flow/` | OpenROAD flow set-up and constraints of the control logic |
| `signoff/` | configuration, limits and the list of open items |
| `tests/` | pytest cases, in `tests/cases/` the scripts that write their raw-file and layout inputs at test time and the small logs and reports that the logic and flow tests read, and in `tests/faults/` the planted faults |
| `doc/` | datasheet, design review and design notes |
