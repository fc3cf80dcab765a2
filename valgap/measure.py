# Bench figures from simulated vectors

import math
from typing import NamedTuple

import numpy as np

from valgap import Error

COLD_C = -20.0
HOT_C = 85.0

# Sweep points that ngspice builds by adding steps can miss an end by rounding
EDGE_TOLERANCE = 1e-6


class MeasureError(Error):
    pass


class Crossing(NamedTuple):
    frequency: float
    margin: float


def _finite(name, *arrays):
    arrays = [np.asarray(array) for array in arrays]
    shapes = {array.shape for array in arrays}
    if len(shapes) != 1 or arrays[0].ndim != 1:
        raise MeasureError(f"{name}: the vectors differ in length or are not one-dimensional")
    if arrays[0].size == 0:
        raise MeasureError(f"{name}: the sweep is empty")
    for array in arrays:
        if not np.all(np.isfinite(array)):
            raise MeasureError(f"{name}: the data holds NaN or infinity")
    return arrays


def _increasing(name, x, *ys):
    order = np.argsort(x, kind="stable")
    x = x[order]
    if np.any(np.diff(x) <= 0):
        raise MeasureError(f"{name}: the sweep repeats a point")
    return (x, *(y[order] for y in ys))


def _cover(name, x, low, high, unit):
    if x[0] > low + EDGE_TOLERANCE * max(1.0, abs(low)) or x[-1] < high - EDGE_TOLERANCE * max(1.0, abs(high)):
        raise MeasureError(f"{name}: the sweep spans {x[0]:g} to {x[-1]:g} {unit} but must cover {low:g} to {high:g} {unit}")


def _window(x, y, low, high):
    inside = (x > low) & (x < high)
    edges = np.interp([low, high], x, y)
    return np.concatenate(([low], x[inside], [high])), np.concatenate(([edges[0]], y[inside], [edges[1]]))


def temperature_window(temperature, voltage, t_low=COLD_C, t_high=HOT_C):
    """The sweep cut to t_low..t_high, with both ends interpolated."""
    temperature, voltage = _finite("temperature sweep", temperature, voltage)
    temperature, voltage = _increasing("temperature sweep", temperature.astype(float), voltage.astype(float))
    if t_high <= t_low:
        raise MeasureError(f"temperature sweep: empty range {t_low:g} to {t_high:g} C")
    _cover("temperature sweep", temperature, t_low, t_high, "C")
    return _window(temperature, voltage, t_low, t_high)


def box_tc_ppm(temperature, voltage, t_low=COLD_C, t_high=HOT_C):
    """Box-method temperature coefficient in ppm/C over t_low..t_high."""
    _, voltage = temperature_window(temperature, voltage, t_low, t_high)
    v_max, v_min = voltage.max(), voltage.min()
    v_mean = (v_max + v_min) / 2
    if v_mean <= 0:
        raise MeasureError(f"temperature sweep: the mean voltage {v_mean:g} V is not positive")
    return (v_max - v_min) / (v_mean * (t_high - t_low)) * 1e6


def noise_rms(frequency, density, f_low=10.0, f_high=100e3):
    """Rms in volts of a noise density in V/sqrt(Hz), integrated over f_low..f_high."""
    frequency, density = _finite("noise", frequency, density)
    frequency, density = _increasing("noise", frequency.astype(float), density.astype(float))
    if not 0 < f_low < f_high:
        raise MeasureError(f"noise: bad band {f_low:g} to {f_high:g} Hz")
    _cover("noise", frequency, f_low, f_high, "Hz")

    # Integrate the power density
    # The band edges are interpolated linearly in frequency, as the trapezoid rule assumes.
    band, power = _window(frequency, density ** 2, f_low, f_high)
    return math.sqrt(np.trapezoid(power, band))


def phase_margins(frequency, loop_gain):
    """Phase margin in degrees at every unity-gain crossing of the loop gain, with its frequency."""
    frequency, loop_gain = _finite("loop gain", frequency, loop_gain)
    frequency, loop_gain = _increasing("loop gain", np.real(frequency).astype(float), loop_gain.astype(complex))
    if frequency[0] <= 0:
        raise MeasureError("loop gain: the sweep must start above 0 Hz")
    if np.any(loop_gain == 0):
        raise MeasureError("loop gain: the magnitude is zero at some frequency")

    log_frequency = np.log(frequency)
    log_gain = np.log(np.abs(loop_gain))
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))

    # Interpolate both phase and log magnitude linearly in log frequency
    crossings = []
    sign = np.sign(log_gain)
    for index in range(len(frequency)):
        if sign[index] == 0:
            fraction = 0.0
        elif index + 1 < len(frequency) and sign[index] * sign[index + 1] < 0:
            fraction = log_gain[index] / (log_gain[index] - log_gain[index + 1])
        else:
            continue
        following = min(index + 1, len(frequency) - 1)
        at = log_frequency[index] + fraction * (log_frequency[following] - log_frequency[index])
        angle = phase[index] + fraction * (phase[following] - phase[index])
        crossings.append(Crossing(float(np.exp(at)), float(180.0 + angle)))
    if not crossings:
        raise MeasureError(f"loop gain: no unity-gain crossing between {frequency[0]:g} and {frequency[-1]:g} Hz")
    return crossings


def worst(values, kind):
    """The lowest of the values for kind "min", the highest for kind "max"."""
    values = [float(value) for value in values]
    if not values:
        raise MeasureError("worst: no values")
    if any(math.isnan(value) for value in values):
        raise MeasureError("worst: a value is NaN")
    if kind == "min":
        return min(values)
    if kind == "max":
        return max(values)
    raise MeasureError(f"worst: kind must be 'min' or 'max', not {kind!r}")


def loop_gain_voltage_injection(v_before, v_after):
    """Loop gain T = -v(before) / v(after) from a series source with + at "after" and - at "before".

    The amplifier input is at "after" and its output drives "before", so a negative feedback loop
    gives a positive T at low frequency. The source must sit where the impedance driving "before"
    is far below the impedance loading "after", or T will be read low.
    """
    v_before, v_after = _finite("voltage injection", v_before, v_after)
    if np.any(v_after == 0):
        raise MeasureError("voltage injection: v(after) is zero at some frequency")
    return -v_before / v_after


def loop_gain_unity_follower(v_in, v_out):
    """Loop gain T = H / (1 - H) of a unity-gain follower with closed-loop gain H = v(out) / v(in)."""
    v_in, v_out = _finite("unity follower", v_in, v_out)
    if np.any(v_in == 0):
        raise MeasureError("unity follower: the input is zero at some frequency")
    closed = v_out / v_in
    if np.any(closed == 1):
        raise MeasureError("unity follower: the closed-loop gain is exactly 1, so the loop gain is infinite")
    return closed / (1 - closed)


def loop_figures(frequency, loop_gain):
    """Worst phase margin with its crossover frequency, and the gain at the lowest frequency in dB.

    Returns the figures and every crossing.
    """
    crossings = phase_margins(frequency, loop_gain)
    margin = worst([crossing.margin for crossing in crossings], "min")
    crossover = next(crossing.frequency for crossing in crossings if crossing.margin == margin)
    lowest = np.argmin(np.real(frequency))
    figures = {
        "phase_margin_deg": margin,
        "crossover_hz": crossover,
        "dc_gain_db": float(20 * np.log10(np.abs(loop_gain[lowest]))),
    }
    return figures, crossings
