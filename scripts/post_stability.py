#!/usr/bin/env python3
# Loop stability figures
#
# The deck writes its AC sweep into its run folder, which is ngspice's working directory and
# $SIGNOFF_DIR. The error loop is broken by a series source, + at the side that returns to
# the amplifier input (after) and - at the node that the amplifier output drives (before):
#   vprobe after before dc 0 ac 1
#   write loop.raw v(before) v(after)
# The buffer is a unity-gain follower driven at its input:
#   vdrive bufin vfilt dc 0 ac 1
#   write buffer.raw v(bufin) v(vref)

import sys
from pathlib import Path

# Put the project root on the path, since the script runs as a plain file
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from valgap import Error
from valgap.measure import loop_figures, loop_gain_unity_follower, loop_gain_voltage_injection
from valgap.rawfile import load, run_file

LOOPS = {
    "loop": ("loop.raw", "v(before)", "v(after)", loop_gain_voltage_injection),
    "buffer": ("buffer.raw", "v(bufin)", "v(vref)", loop_gain_unity_follower),
}


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in LOOPS:
        raise Error(f"name one loop: {' or '.join(LOOPS)}")
    file_name, first, second, loop_gain = LOOPS[sys.argv[1]]

    path = run_file(file_name)
    print(f"post_stability: reading {path}", flush=True)
    frequency, first_values, second_values = load(path, "frequency", first, second)
    print(f"post_stability: {len(frequency)} points from {frequency.min():g} to {frequency.max():g} Hz", flush=True)

    figures, crossings = loop_figures(frequency, loop_gain(first_values, second_values))
    print(f"post_stability: unity-gain crossings found: {len(crossings)}", flush=True)
    for name, value in figures.items():
        print(f"{name} = {value:.7g}")


if __name__ == "__main__":
    try:
        main()
    except Error as error:
        sys.exit(f"post_stability: error: {error}")
