#!/usr/bin/env python3
# Reference output noise
#
# After a noise analysis the current plot is noise2, which holds only the total over the
# whole sweep. The deck selects the spectrum and writes it into its run folder, which is
# ngspice's working directory and $SIGNOFF_DIR:
#   noise v(vref) vdd dec 50 1 1meg
#   setplot noise1
#   write noise.raw frequency onoise_spectrum

import sys
from pathlib import Path

# Put the project root on the path, since the script runs as a plain file
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from valgap import Error
from valgap.measure import noise_rms
from valgap.rawfile import load, run_file

F_LOW = 10.0
F_HIGH = 100e3


def main():
    path = run_file("noise.raw")
    print(f"post_noise: reading {path}", flush=True)
    frequency, density = load(path, "frequency", "onoise_spectrum")
    print(f"post_noise: {len(frequency)} points from {frequency.min():g} to {frequency.max():g} Hz", flush=True)

    rms = noise_rms(frequency, density, F_LOW, F_HIGH)
    print(f"post_noise: integrated from {F_LOW:g} to {F_HIGH:g} Hz", flush=True)
    print(f"vn_uvrms = {rms * 1e6:.7g}")


if __name__ == "__main__":
    try:
        main()
    except Error as error:
        sys.exit(f"post_noise: error: {error}")
