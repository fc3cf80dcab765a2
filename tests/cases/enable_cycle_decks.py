# Enable cycle bench on synthetic waveforms

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "enable_cycle.sp"

VREF_V = 1.2
VBG_V = 1.2
EMITTER_V = 0.1
COLLECTOR_V = 1.0

# EN timing of the bench: first fall, window after each rise, low times
FIRST_FALL_S = 302e-6
WINDOW_S = 100e-6
LOW_S = (50e-9, 1e-6, 3e-6, 10e-6, 100e-6)

# VREF after each rise: a bump (+A, peak at tau), a dip (-A, decaying with tau), nothing, or a
# step (-A from the rise on, kept through every later window)
RESTARTS = (("bump", 20e-3, 4e-6), ("dip", 0.6, 6e-6), ("flat", 0.0, 1e-6), ("bump", 5e-3, 3e-6),
            ("dip", 1.0, 8e-6))
VBG_PEAKS_V = (1.25, 1.31, 1.22, 1.28, 1.24)


def rise_times():
    """Time of each EN rise and the end of its window."""
    times, fell_at = [], FIRST_FALL_S
    for low in LOW_S:
        rose_at = fell_at + low
        times.append((rose_at, rose_at + WINDOW_S))
        fell_at = rose_at + WINDOW_S
    return times


def bump(height, start, tau):
    """Smooth pulse that peaks at height, tau after start."""
    x = f"(time-{start:.9g})/{tau:.9g}"
    return f"{height:.9g}*{x}*exp(1-{x})*u(time-{start:.9g})"


def dip(depth, start, end, tau):
    """Step down by depth at start, decaying with tau, cut off at end."""
    return f"(-{depth:.9g})*exp(-(time-{start:.9g})/{tau:.9g})*u(time-{start:.9g})*u({end:.9g}-time)"


def vref_expression(restarts, drift_v_per_s=0.0):
    """VREF of the start and of each restart, with a ramp of drift_v_per_s that ends at the first fall."""
    terms = [f"{VREF_V}", bump(0.3, 5e-6, 3e-6), f"{drift_v_per_s:.9g}*(time-{FIRST_FALL_S:.9g})*u({FIRST_FALL_S:.9g}-time)"]
    for (shape, size, tau), (rose_at, end) in zip(restarts, rise_times()):
        if shape == "bump":
            terms.append(bump(size, rose_at, tau))
        elif shape == "dip":
            terms.append(dip(size, rose_at, end, tau))
        elif shape == "step":
            terms.append(f"(-{size:.9g})*u(time-{rose_at:.9g})")
    return " + ".join(terms)


def vbg_expression():
    terms = [f"{VBG_V}", bump(0.4, 5e-6, 2e-6)]
    for peak, (rose_at, _) in zip(VBG_PEAKS_V, rise_times()):
        terms.append(bump(peak - VBG_V, rose_at, 2e-6))
    return " + ".join(terms)


def collector_expression(high, low_v):
    """Collector rising by high in the second window and falling to low_v in the third."""
    (second, _), (third, _) = rise_times()[1:3]
    return " + ".join([f"{COLLECTOR_V}", bump(high, second, 1e-6), bump(low_v - COLLECTOR_V, third, 1e-6)])


def control_block():
    text = BENCH.read_text()
    match = re.search(r"^\.control\n.*?^\.endc\n", text, re.M | re.S)
    if not match:
        raise ValueError(f"{BENCH} has no control block")
    return match.group(0)


def deck(restarts=RESTARTS, vce_high_v=(0.05, 0.02), collector_low_v=(-0.05, -0.12), with_vbg=True,
         drift_v_per_s=0.0):
    """The bench's own control block around sources that play the macro's nodes."""
    vbg = f"bvbg vbg 0 v = {vbg_expression()}\n" if with_vbg else ""
    return (
        "* Enable cycle measurement on synthetic waveforms\n\n"
        ".subckt fake vref\n"
        f"{vbg}"
        f"bc1 c1 0 v = {collector_expression(vce_high_v[0], collector_low_v[0])}\n"
        f"bc2 c2 0 v = {collector_expression(vce_high_v[1], collector_low_v[1])}\n"
        f"beq1 eq1 0 v = {EMITTER_V}\n"
        f"be e 0 v = {EMITTER_V}\n"
        "rload vref 0 1meg\n"
        ".ends fake\n\n"
        f"bvref vref 0 v = {vref_expression(restarts, drift_v_per_s)}\n"
        "xdut vref fake\n\n"
        f"{control_block()}\n"
        ".end\n"
    )
