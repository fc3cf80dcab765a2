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
estimated wire loads), at trim code 16, from the benches of `signoff/valgap.toml`.

RESULTS_TABLE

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
| `tests/` | pytest cases, with their inputs in `tests/cases/` |
| `doc/` | datasheet, design review and design notes |
