#!/usr/bin/env python3
# Datasheet plots from the last signoff run

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from valgap import Error
from valgap.rawfile import load

RUNS = ROOT / "build" / "signoff" / "valgap" / "spec"

# The core is simulated from its extracted layout in these runs
VIEW = "extracted core"
PLOTS = ROOT / "doc" / "plots"
CORNERS = ["typical", "slow_cold", "fast_hot"]


def run_file(bench, corner, name):
    path = RUNS / bench / corner / name
    if not path.is_file():
        raise Error(f"{path} is missing, run make test first")
    return path


def save(figure, name):
    PLOTS.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(PLOTS / name, dpi=90)
    plt.close(figure)
    print(f"plot_datasheet: wrote doc/plots/{name}")


def plot_temperature():
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        temperature, vref = load(run_file("temperature", corner, "temperature.raw"), "temp-sweep", "v(vref)")
        axes.plot(temperature, vref * 1e3, label=corner)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("VREF (mV)")
    axes.set_title(f"VREF over temperature, code 16 (temperature bench, {VIEW})", fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, "vref_temperature.png")


def plot_noise():
    frequency, density = load(run_file("noise", "typical", "noise.raw"), "frequency", "onoise_spectrum")
    figure, axes = plt.subplots(figsize=(6, 3.6))
    axes.loglog(frequency, np.abs(density) * 1e9)
    axes.axvspan(10, 100e3, color="grey", alpha=0.1)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("VREF noise (nV/rtHz)")
    axes.set_title(f"VREF noise density, typical (noise bench, {VIEW})", fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    save(figure, "noise_density.png")


def plot_startup():
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        time, vref = load(run_file("startup", corner, "startup.raw"), "time", "v(vref)")
        axes.plot(time * 1e6, vref, label=corner)
    time, vdda = load(run_file("startup", "typical", "startup.raw"), "time", "v(vdda)")
    axes.plot(time * 1e6, vdda, color="grey", linestyle=":", label="VDDA, typical")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("voltage (V)")
    axes.set_title(f"10 us ramp up, EN low and high, ramp down (startup bench, {VIEW})", fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, "startup.png")


def main():
    global RUNS
    if len(sys.argv) > 1:
        RUNS = Path(sys.argv[1]).resolve() / "spec"
    try:
        plot_temperature()
        plot_noise()
        plot_startup()
    except Error as error:
        sys.exit(f"plot_datasheet: error: {error}")


if __name__ == "__main__":
    main()
