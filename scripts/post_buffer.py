#!/usr/bin/env python3
# Output buffer stability
#
# The deck drives the buffer input of the unity-gain follower with an AC source and writes
# the sweep into its run folder, which is ngspice's working directory and $SIGNOFF_DIR:
#   vdrive bufin drive dc 0 ac 1
#   ac dec 50 1 10g
#   write buffer.raw v(bufin) v(vref)

import sys
from pathlib import Path

# Put the project root on the path, since the script runs as a plain file
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from valgap import Error
from valgap.measure import loop_figures, loop_gain_unity_follower
from valgap.rawfile import load, run_file


def main():
    path = run_file("buffer.raw")
    print(f"post_buffer: reading {path}", flush=True)
    frequency, bufin, vref = load(path, "frequency", "v(bufin)", "v(vref)")
    print(f"post_buffer: {len(frequency)} points from {frequency.min():g} to {frequency.max():g} Hz", flush=True)

    figures, crossings = loop_figures(frequency, loop_gain_unity_follower(bufin, vref))
    print(f"post_buffer: unity-gain crossings found: {len(crossings)}", flush=True)
    for name, value in figures.items():
        print(f"{name} = {value:.7g}")


if __name__ == "__main__":
    try:
        main()
    except Error as error:
        sys.exit(f"post_buffer: error: {error}")
