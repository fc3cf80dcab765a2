# Valgap

Valgap is a low-noise 1.2 V bandgap reference for IHP SG13G2, built as a hard macro for the
column ADCs of an image sensor. It is a Brokaw cell of two npn13G2 groups at an emitter-area
ratio of 1:8 (16 and 128 unit devices), loaded by an sg13_hv PMOS mirror through NMOS
cascodes. A two-stage Miller error amplifier senses the mirror's two drains (D1 against PG)
with an NMOS pair inside the core and drives the bases through a divider. The reference is
low-pass filtered by an rhigh and cap_cmim section of about 5 us before a unity-gain buffer
drives the 20 pF reference line, because output noise lands on every column code. A mirror of
the core current gives a 5 uA PTAT output. The macro runs from VDDA of 3.0 to 3.6 V over -20
to 85 C and takes its enable and trim code from 1.2 V logic. The core is drawn by a script
and signed off on its extracted layout.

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
 VDDA ──► gate filter (1.9 MOhm, 10 pF) ──► VDDO, the trim switches' gate supply
```

## Results

The figures come from `signoff run signoff/valgap.toml` at trim code 16, where the core is
simulated from its extracted layout ("ext"), and from `signoff sim` of the same benches with
`--schematic` ("sch", kit models, junction areas on every MOS, estimated wire loads on the
blocks that are not drawn). The mismatch and noise rows hold at typical only. The drawn core
passes `signoff run signoff/valgap_core.toml`: no DRC error, an LVS match, and VREF on the
extracted core of 1.2008, 1.2061 and 1.1946 V (row core_vref).

| Row | Limit | typical sch / ext | slow_cold sch / ext | fast_hot sch / ext | Bench |
|---|---|---|---|---|---|
| VREF (V) | 1.17 to 1.23 | 1.2009 / 1.2008 | 1.2062 / 1.2061 | 1.1946 / 1.1946 | function |
| Box TC, -20 to 85 C (ppm/C) | 50 max | 7.9 / 7.9 | 17.8 / 17.7 | 18.6 / 18.7 | temperature |
| VREF mismatch sigma, 30 samples (mV) | 10 max | 7.51 / 7.98 | | | dc |
| Output noise, 10 Hz to 100 kHz (uVrms) | 80 max, 40 goal | 39.4 / 39.8 | | | noise |
| DC supply rejection (dB) | 50 min | 82.9 / 82.8 | 84.3 / 84.3 | 80.3 / 80.3 | supply_rejection |
| Rejection at 100 kHz, stretch (dB) | 30 min | 46.2 / 45.6 | 48.0 / 47.5 | 45.3 / 44.5 | supply_rejection |
| Rejection at 100 kHz, code 31 (dB) | 30 min | 47.1 / 46.5 | 48.7 / 48.2 | 47.3 / 46.5 | supply_rejection |
| Settling 50 us after a 10 us ramp (%) | 1 max | 0.021 / 0.021 | 0.084 / 0.084 | 0.009 / 0.009 | startup |
| Settling after a 1 ms ramp (%) | 1 max | 0.0007 / 0.0007 | 0.0011 / 0.0011 | 0.0002 / 0.0002 | startup_slow |
| Largest npn13G2 Vce, 10 us ramps (V) | 1.2 max | 0.866 / 0.861 | 0.953 / 0.948 | 0.756 / 0.750 | startup |
| Lowest collector voltage, 10 us ramps (V) | -0.2 min | -0.166 / -0.169 | -0.130 / -0.136 | -0.147 / -0.147 | startup |
| Supply current (uA) | 100 max | 64.6 / 64.6 | 59.4 / 59.4 | 71.7 / 71.7 | function |
| IPTAT, pin at 0 and 1.5 V (uA) | 3.5 to 7.0 (4.75 to 5.25 at typical) | 4.98 / 4.98 | 3.97 / 3.97 | 6.39 / 6.39 | function |
| D1 - PG, nominal (mV) | -50 to 50 | 0.006 / 0.006 | 0.046 / 0.047 | -0.058 / -0.059 | dc |
| Mirror and cascode saturation margin (mV) | 100 min | 497 / 497 | 206 / 206 | 759 / 759 | dc |
| Collector less base, Q1 and Q2 (V) | 0 to 0.25 | 0.156 / 0.156 | 0.187 / 0.187 | 0.112 / 0.112 | dc |
| Error loop phase margin (deg) | 45 min | 61.7 / 59.7 | 64.9 / 62.7 | 57.7 / 55.9 | loop_stability |
| Error loop gain margin (dB) | 10 min | 14.5 / 14.0 | 15.3 / 14.9 | 13.1 / 12.7 | loop_stability |
| Buffer phase margin, 20 pF (deg) | 45 min | 78.7 / 78.7 | 80.3 / 80.3 | 72.3 / 72.3 | buffer_stability |
| Buffer gain margin (dB) | 10 min | 39.9 / 39.9 | 31.7 / 31.7 | 29.3 / 29.3 | buffer_stability |
| Trim span, codes 0 to 31 (mV) | 60 min | 106.5 / 106.5 | 89.3 / 89.3 | 127.9 / 127.9 | trim |
| VREF with VDDD absent (V) | 0.05 max | 0.000 / 0.000 | 0.000 / 0.000 | 0.000 / 0.000 | no_vddd |
| Model less transistors, -20 to 85 C (mV) | 1.5 max | - / 0.054 | - / 0.060 | - / 0.050 | model |
| Box TC mean plus three sigma, model (ppm/C) | 100 max, stretch | - / 50.7 | - / 65.5 | - / 66.4 | model |
| Logic bench failures, unknown outputs while disabled | 0 max | 0, 0 | | | logic (Icarus) |
| Routed logic: setup slack, hold slack (ns), violations | 0 min, 0 min, 0 max | 7.46, 0.23, 0 | | | flow (slow and fast Liberty corners, 5% derate) |

Over the 30 mismatch samples at typical (extracted core), D1 - PG stays within -6.3 to 9.0 mV
and the least saturation margin is 466 mV. The model rows come from the `model` bench, which
fits the Python model (`valgap/model.py`) to npn13G2 unit runs at each corner and compares it
with the whole macro, so they exist for the extracted core only. Its noise budget at typical
adds up to 39.7 uVrms against the macro's 39.8 uVrms. `signoff run signoff/valgap.toml` ends
in `SIGNOFF PASS` with all three planted faults of that configuration caught. The only open
item, printed by every run from `signoff/pending`, is the curvature-corrected variant, which
is not built yet.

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

Both draw the core first (`make layout`, which writes `build/valgap_core.gds` with
`scripts/draw_core.py` and runs the project's own LU.b and wide-metal spacing check on it).
`make netlists` regenerates the control netlist from `rtl/valgap_control.sv` and the probed
top levels of the stability benches. `make plots` redraws the datasheet plots from the last
signoff run and the picture of the drawn core, and `make sweeps` runs the temperature and
rejection benches at trim code 31, outside CI. `make model`, `make logic` and `make flow` run
the model bench at typical, the Icarus bench of the control logic and its OpenROAD flow on
their own.

## Layout of the repository

| Path | Contents |
|---|---|
| `blocks/` | one SPICE file for each leaf cell, the top level `valgap.sp` and the generated control netlist |
| `rtl/` | control logic in SystemVerilog |
| `benches/` | ngspice testbenches, the shared chip harness, the generated probed top levels and the Icarus testbench of the control logic |
| `valgap/` | measurement code (raw-file reader, box TC, noise integral, loop gain by double injection, loop margins, layout rules), the reference model and the netlist edits of the model bench |
| `scripts/` | core layout, layout rule check, control synthesis, probed top generator, model bench, logic bench, flow script, post-processing and plots |
| `flow/` | OpenROAD flow set-up and constraints of the control logic |
| `signoff/` | configuration, limits and the list of open items |
| `tests/` | pytest cases, in `tests/cases/` the scripts that write their raw-file and layout inputs at test time and the small logs and reports that the logic and flow tests read, and in `tests/faults/` the planted faults |
| `doc/` | datasheet, design review and design notes |
