# Valgap

Valgap is a low-noise 1.2 V bandgap reference for IHP SG13G2, built as a hard macro for the
column ADCs of an image sensor. It is a Brokaw cell of two npn13G2 groups at an emitter-area
ratio of 1:8 (16 and 128 unit devices), loaded by an sg13_hv PMOS mirror through NMOS
cascodes, closed by a two-stage Miller error amplifier. The reference is low-pass filtered by
an rhigh and cap_cmim section of about 5 us before a unity-gain buffer drives the 20 pF
reference line, because output noise lands on every column code. A mirror of the core
current gives a 5 uA PTAT output. The macro runs from VDDA of 3.0 to 3.6 V over -20 to 85 C
and takes its enable and trim code from 1.2 V logic.

```
 IBIAS 2 uA ──► bias ──► VCASN, PCAS, amplifier and buffer currents
                  │
 VDDA ──► PMOS mirror (PG) ─────────────► ptat_mirror ──► IPTAT (5 uA)
             D1        PG
          NMOS cascodes (VCASN)      start-up ──► pulls the amplifier until the core conducts
             C1        C2
          Q1 128 units  Q2 16 units
          R2 + trim       │
             └──── E ─────┴── R1 ── VSS
          VB ◄── R4/R5 ◄── error_amp (C1, C2) ──► VBG 1.2 V
                                                   │
                            filter (261 kOhm, 20 pF) ──► buffer ──► VREF (20 pF)
 EN, TRIM0..4 (1.2 V) ──► control ──► level shifters (6) ──► PD, PDB, trim switches
```

## Results

The figures below come from the schematic (kit models, junction areas on every MOS and
estimated wire loads), at trim code 16, from `signoff run signoff/valgap.toml`. The mismatch
and noise rows hold at typical only. No figure comes from an extracted layout yet.

| Row | Limit | typical | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| VREF (V) | 1.17 to 1.23 | 1.1990 | 1.2044 | 1.1918 | function |
| Box TC, -20 to 85 C (ppm/C) | 50 max | 9.8 | 15.5 | 24.7 | temperature |
| VREF mismatch sigma, 30 samples (mV) | 10 max | 9.10 | | | dc |
| Output noise, 10 Hz to 100 kHz (uVrms) | 80 max | 57.4 | | | noise |
| DC supply rejection (dB) | 50 min | 75.3 | 74.7 | 85.7 | supply_rejection |
| Rejection at 100 kHz, stretch (dB) | 30 min | 42.4 | 45.7 | 38.7 | supply_rejection |
| Settling 50 us after a 10 us ramp (%) | 1 max | 0.003 | 0.125 | 0.000 | startup |
| Settling after a 1 ms ramp (%) | 1 max | 0.000 | 0.0001 | 0.000 | startup_slow |
| Largest npn13G2 Vce, 10 us ramps (V) | 1.2 max | 0.899 | 0.992 | 0.754 | startup |
| Largest npn13G2 Vce, 1 ms ramps (V) | 1.2 max | 0.638 | 0.850 | 0.478 | startup_slow |
| Supply current (uA) | 100 max | 62.0 | 58.5 | 66.9 | function |
| IPTAT, pin at 0 and 1.5 V (uA) | 3.5 to 7.0 (4.75 to 5.25 at typical) | 5.03 | 4.10 | 6.37 | function |
| Error loop phase margin (deg) | 45 min | 71.2 | 63.7 | 79.5 | loop_stability |
| Buffer phase margin, 20 pF (deg) | 45 min | 65.8 | 68.7 | 58.7 | buffer_stability |
| Trim span, codes 0 to 31 (mV) | 60 min | 77.1 | 64.6 | 90.4 | trim |
| VREF with VDDD absent (V) | 0.05 max | 0.000 | 0.000 | 0.000 | no_vddd |
| Model agreement (mV) | 1.5 max | not built | | | model |

The rows still open, with their reasons, are listed in `signoff/pending`, which every run
prints.

## Getting started

The project needs the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice with the kit's OSDI models,
Yosys with `read_slang`, Python 3.11 and `signoff`, the sign-off tool of the project. signoff
judges every bench against the specification's limits. Only a run whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list.

Two commands do all the set-up and the work on a fresh machine:

```
make sim     # whole macro at typical: prints VREF, IPTAT and the supply current
make test    # pytest, then signoff run on every configuration in signoff/
```

`make netlists` regenerates the control netlist from `rtl/valgap_control.sv` and the probed
top levels of the stability benches. `make plots` redraws the datasheet plots from the last
signoff run, and `make sweeps` runs the temperature and rejection benches at trim code 31,
outside CI.

## Layout of the repository

| Path | Contents |
|---|---|
| `blocks/` | one SPICE file for each leaf cell, the top level `valgap.sp` and the generated control netlist |
| `rtl/` | control logic in SystemVerilog |
| `benches/` | ngspice testbenches, the shared chip harness and the generated probed top levels |
| `valgap/` | measurement code: raw-file reader, box TC, noise integral and loop margins |
| `scripts/` | control synthesis, probed top generator, post-processing and plots |
| `signoff/` | configuration, limits and the list of open items |
| `tests/` | pytest cases, and in `tests/cases/` the script that writes their raw-file inputs at test time |
| `doc/` | datasheet, design review and design notes |
