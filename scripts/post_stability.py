#!/usr/bin/env python3
# Loop stability figures
#
# The deck writes its AC sweeps into its run folder, which is ngspice's working directory and
# $SIGNOFF_DIR. Each loop is broken between the node that drives it (before) and the node that
# it loads (after): the error loop at VBG, between the amplifier output and the divider, and the
# buffer loop at its feedback gate, between VREF and the gate. A series source, + at after, gives
# the voltage run, and a current source into the node between two 0 V sensing sources gives the
# current run on the same frequency points, for the loop named NAME (loop or buffer):
#   write NAME_v.raw v(before) v(after)
#   write NAME_i.raw i(vsense_amp) i(vsense_loop)
# vsense_amp carries the current from the driving side into the node, vsense_loop the current from
# the node into the loading side. Both runs are needed at both breaks: at VBG neither impedance is
# negligible near the crossover, and at the feedback gate the pair's gate capacitance is not
# negligible against VREF's impedance near the -180 degree point.

import sys
from pathlib import Path

import numpy as np

# Put the project root on the path, since the script runs as a plain file
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from valgap import Error
from valgap.measure import (MeasureError, break_impedance_ratio, loop_figures, loop_gain_current_injection,
                            loop_gain_double_injection, loop_gain_voltage_injection, stability_figures)
from valgap.rawfile import load, run_file

LOOPS = ("loop", "buffer")


def read(file_name, *names):
    path = run_file(file_name)
    print(f"post_stability: reading {path}", flush=True)
    frequency, *values = load(path, "frequency", *names)
    print(f"post_stability: {len(frequency)} points from {frequency.min():g} to {frequency.max():g} Hz", flush=True)
    return frequency, values


def double_injection(loop):
    frequency, (v_before, v_after) = read(f"{loop}_v.raw", "v(before)", "v(after)")
    current_frequency, (i_driver, i_load) = read(f"{loop}_i.raw", "i(vsense_amp)", "i(vsense_loop)")
    if frequency.shape != current_frequency.shape or not np.allclose(frequency, current_frequency, rtol=1e-9, atol=0):
        raise MeasureError("the voltage and the current run are not on the same frequency points")
    voltage_gain = loop_gain_voltage_injection(v_before, v_after)
    current_gain = loop_gain_current_injection(i_driver, i_load)
    loop_gain = loop_gain_double_injection(voltage_gain, current_gain)

    # Report what the voltage run alone would give, and how the impedances split near the
    # crossover and near the -180 degree point
    try:
        alone, crossings = stability_figures(frequency, voltage_gain)
        print(f"post_stability: the voltage run alone reads {alone['phase_margin_deg']:.4g} deg at "
              f"{alone['crossover_hz']:.4g} Hz with {len(crossings)} unity-gain crossings, and a gain margin of "
              f"{alone['gain_margin_db']:.4g} dB at {alone['gain_margin_hz']:.4g} Hz", flush=True)
    except MeasureError as error:
        print(f"post_stability: the voltage run alone gives no figures: {error}", flush=True)
    ratio = break_impedance_ratio(voltage_gain, current_gain)
    crossover = np.argmin(np.abs(np.log(np.abs(loop_gain))))
    reversal = np.argmin(np.abs(np.angle(-loop_gain)))
    for name, index in (("crossover", crossover), ("-180 degree point", reversal)):
        print(f"post_stability: near the {name}, at {frequency[index]:.4g} Hz, |Tv| = {abs(voltage_gain[index]):.4g}, "
              f"|Ti| = {abs(current_gain[index]):.4g}, |Zd/Zl| = {abs(ratio[index]):.4g}", flush=True)
    return frequency, loop_gain


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in LOOPS:
        raise Error(f"name one loop: {' or '.join(LOOPS)}")
    frequency, loop_gain = double_injection(sys.argv[1])

    # Report the phase margin first, since the gain margin can fail on its own
    figures, crossings = loop_figures(frequency, loop_gain)
    print(f"post_stability: unity-gain crossings found: {len(crossings)}, worst phase margin "
          f"{figures['phase_margin_deg']:.4g} deg at {figures['crossover_hz']:.4g} Hz", flush=True)
    figures, crossings = stability_figures(frequency, loop_gain)
    for name, value in figures.items():
        print(f"{name} = {value:.7g}")


if __name__ == "__main__":
    try:
        main()
    except Error as error:
        sys.exit(f"post_stability: error: {error}")
