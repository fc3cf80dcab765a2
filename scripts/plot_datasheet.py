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


def corner_plot(title, xlabel, ylabel, curves, log_x=False):
    """One curve for each corner, from curves(corner) giving x and y."""
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        x, y = curves(corner)
        (axes.semilogx if log_x else axes.plot)(x, y, label=corner)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(f"{title}, {VIEW})", fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    return figure, axes


def plot_temperature():
    def curves(corner):
        temperature, vref = load(run_file("temperature", corner, "temperature.raw"), "temp-sweep", "v(vref)")
        return temperature, vref * 1e3

    figure, _ = corner_plot("VREF over temperature, code 16 (temperature bench",
                            "temperature (C)", "VREF (mV)", curves)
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
    def curves(corner):
        time, vref = load(run_file("startup", corner, "startup.raw"), "time", "v(vref)")
        return time * 1e6, vref

    figure, axes = corner_plot("10 us ramp up, EN low and high, ramp down (startup bench",
                               "time (us)", "voltage (V)", curves)
    time, vdda = load(run_file("startup", "typical", "startup.raw"), "time", "v(vdda)")
    axes.plot(time * 1e6, vdda, color="grey", linestyle=":", label="VDDA, typical")
    axes.legend(fontsize=8)
    save(figure, "startup.png")


def plot_rejection():
    def curves(corner):
        frequency, vref = load(run_file("supply_rejection", corner, "supply_rejection.raw"), "frequency", "v(vref)")
        return np.real(frequency), -20 * np.log10(np.abs(vref))

    figure, _ = corner_plot("Supply rejection at VREF, code 16 (supply_rejection bench",
                            "frequency (Hz)", "rejection (dB)", curves, log_x=True)
    save(figure, "supply_rejection.png")


def plot_trim():
    def curves(corner):
        code, vref = load(run_file("trim", corner, "trim.raw"), "trim_code", "vref_code")
        return code, vref * 1e3

    figure, _ = corner_plot("VREF against trim code, through the logic (trim bench",
                            "trim code", "VREF (mV)", curves)
    save(figure, "vref_trim.png")


def plot_model():
    def curves(corner):
        path = run_file("model", corner, "model.csv")
        try:
            data = np.loadtxt(path, delimiter=",", skiprows=1)
        except ValueError as error:
            raise Error(f"{path}: {error}") from None
        if data.ndim != 2 or data.shape[1] != 3:
            raise Error(f"{path}: expected three columns")
        return data[:, 0], (data[:, 1] - data[:, 2]) * 1e3

    figure, axes = corner_plot("Model less transistors, code 16 (model bench",
                               "temperature (C)", "VREF difference (mV)", curves)
    for level in (-1.5, 1.5):
        axes.axhline(level, color="grey", linestyle=":")
    save(figure, "model_agreement.png")


def main():
    global RUNS
    if len(sys.argv) > 1:
        RUNS = Path(sys.argv[1]).resolve() / "spec"
    try:
        plot_temperature()
        plot_noise()
        plot_startup()
        plot_rejection()
        plot_trim()
        plot_model()
    except Error as error:
        sys.exit(f"plot_datasheet: error: {error}")


if __name__ == "__main__":
    main()
