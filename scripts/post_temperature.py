#!/usr/bin/env python3
# Reference temperature coefficient
#
# The deck sweeps temperature and writes the sweep into its run folder, which is
# ngspice's working directory and $SIGNOFF_DIR:
#   dc temp -40 125 5
#   write temperature.raw v(vref)
# ngspice names the scale of a temperature sweep temp-sweep.

import sys
from pathlib import Path

# Put the project root on the path, since the script runs as a plain file
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from valgap import Error
from valgap.measure import COLD_C, HOT_C, box_tc_ppm, temperature_window
from valgap.rawfile import load, run_file


def main():
    path = run_file("temperature.raw")
    print(f"post_temperature: reading {path}", flush=True)
    temperature, vref = load(path, "temp-sweep", "v(vref)")
    print(f"post_temperature: {len(temperature)} points from {temperature.min():g} to {temperature.max():g} C", flush=True)

    window, voltage = temperature_window(temperature, vref, COLD_C, HOT_C)
    print(f"box_ppm = {box_tc_ppm(temperature, vref, COLD_C, HOT_C):.7g}")
    print(f"vref_cold_v = {voltage[0]:.7g}")
    print(f"vref_hot_v = {voltage[-1]:.7g}")


if __name__ == "__main__":
    try:
        main()
    except Error as error:
        sys.exit(f"post_temperature: error: {error}")
