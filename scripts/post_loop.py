#!/usr/bin/env python3
# Core loop stability
#
# The deck breaks the loop with a series source, + at the amplifier input side (after) and
# - at the node that the amplifier output drives (before), and writes the AC sweep into its
# run folder, which is ngspice's working directory and $SIGNOFF_DIR:
#   vinj after before dc 0 ac 1
#   ac dec 50 1 10g
#   write loop.raw v(before) v(after)

import sys
from pathlib import Path

# Put the project root on the path, since the script runs as a plain file
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from valgap import Error
from valgap.measure import loop_figures, loop_gain_voltage_injection
from valgap.rawfile import load, run_file


def main():
    path = run_file("loop.raw")
    print(f"post_loop: reading {path}", flush=True)
    frequency, before, after = load(path, "frequency", "v(before)", "v(after)")
    print(f"post_loop: {len(frequency)} points from {frequency.min():g} to {frequency.max():g} Hz", flush=True)

    figures, crossings = loop_figures(frequency, loop_gain_voltage_injection(before, after))
    print(f"post_loop: unity-gain crossings found: {len(crossings)}", flush=True)
    for name, value in figures.items():
        print(f"{name} = {value:.7g}")


if __name__ == "__main__":
    try:
        main()
    except Error as error:
        sys.exit(f"post_loop: error: {error}")
