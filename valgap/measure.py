# Bench figures from simulated vectors

import math
from typing import NamedTuple

import numpy as np

from valgap import Error

COLD_C = -20.0
HOT_C = 85.0

# Sweep points that ngspice builds by adding steps can miss an end by rounding
EDGE_TOLERANCE = 1e-6

# A loop without a phase reversal is judged at the end of a sweep at least two decades above its crossover
REVERSAL_SPAN = 100.0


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


def _bode(frequency, loop_gain):
    frequency, loop_gain = _finite("loop gain", frequency, loop_gain)
    frequency, loop_gain = _increasing("loop gain", np.real(frequency).astype(float), loop_gain.astype(complex))
    if frequency[0] <= 0:
        raise MeasureError("loop gain: the sweep must start above 0 Hz")
    if np.any(loop_gain == 0):
        raise MeasureError("loop gain: the magnitude is zero at some frequency")
    return frequency, np.log(frequency), np.log(np.abs(loop_gain)), np.degrees(np.unwrap(np.angle(loop_gain)))


def phase_margins(frequency, loop_gain):
    """Phase margin in degrees at every unity-gain crossing of the loop gain, with its frequency."""
    frequency, log_frequency, log_gain, phase = _bode(frequency, loop_gain)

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


def _reversal_below(crossover, frequency, log_frequency, log_gain, phase):
    """Gain margin of an unstable loop, where the phase last passed -180 deg below its crossover."""
    below = frequency < crossover.frequency
    log_frequency = np.concatenate((log_frequency[below], [math.log(crossover.frequency)]))
    log_gain = np.concatenate((log_gain[below], [0.0]))
    distance = np.concatenate((phase[below] + 180.0, [crossover.margin]))
    ahead = np.flatnonzero(distance > 0)
    if ahead.size == 0:
        raise MeasureError(f"loop gain: the phase is beyond -180 deg over the whole sweep up to the crossover "
                           f"at {crossover.frequency:g} Hz, so the gain margin cannot be measured")

    # Interpolate inside the step where the phase passes -180 deg
    index = ahead[-1]
    fraction = distance[index] / (distance[index] - distance[index + 1])
    at = log_frequency[index] + fraction * (log_frequency[index + 1] - log_frequency[index])
    level = log_gain[index] + fraction * (log_gain[index + 1] - log_gain[index])
    return Crossing(float(np.exp(at)), float(-20 * level / math.log(10)))


def gain_margin(frequency, loop_gain):
    """Gain margin in dB, with its frequency, where the phase first reaches -180 deg above the last crossover.

    The phase is unwrapped from the lowest frequency, and the phase and log magnitude are interpolated
    linearly in log frequency. A loop whose phase is already beyond -180 deg at the crossover is
    unstable, and its margin is taken where the phase last passed -180 deg below the crossover, which
    gives a negative figure. Where the phase does not reach -180 deg before the end of
    the sweep, the attenuation at the last point is returned with that frequency, and the sweep must
    then reach REVERSAL_SPAN times the crossover, or MeasureError is raised.
    """
    crossover = phase_margins(frequency, loop_gain)[-1]
    frequency, log_frequency, log_gain, phase = _bode(frequency, loop_gain)
    if crossover.margin <= 0:
        return _reversal_below(crossover, frequency, log_frequency, log_gain, phase)

    # Walk up from the crossover to the first point at or beyond -180 deg
    above = frequency > crossover.frequency
    log_frequency = np.concatenate(([math.log(crossover.frequency)], log_frequency[above]))
    log_gain = np.concatenate(([0.0], log_gain[above]))
    distance = np.concatenate(([crossover.margin], phase[above] + 180.0))
    beyond = np.flatnonzero(distance <= 0)
    if beyond.size == 0:
        if frequency[-1] < REVERSAL_SPAN * crossover.frequency:
            raise MeasureError(f"loop gain: the phase does not reach -180 deg between the crossover at "
                               f"{crossover.frequency:g} Hz and the end of the sweep at {frequency[-1]:g} Hz, "
                               "so the gain margin cannot be measured")
        return Crossing(float(frequency[-1]), float(-20 * log_gain[-1] / math.log(10)))

    # Interpolate inside the bracketing step
    index = beyond[0]
    fraction = distance[index - 1] / (distance[index - 1] - distance[index])
    at = log_frequency[index - 1] + fraction * (log_frequency[index] - log_frequency[index - 1])
    level = log_gain[index - 1] + fraction * (log_gain[index] - log_gain[index - 1])
    return Crossing(float(np.exp(at)), float(-20 * level / math.log(10)))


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
    is far below the impedance loading "after", or T will be misread.
    """
    v_before, v_after = _finite("voltage injection", v_before, v_after)
    if np.any(v_after == 0):
        raise MeasureError("voltage injection: v(after) is zero at some frequency")
    return -v_before / v_after


def loop_gain_current_injection(i_driver, i_load):
    """Loop gain Ti = -i_driver / i_load from a current source feeding the break node.

    i_driver flows from the driving side (the amplifier output) into the break node, and i_load flows
    from the break node into the loading side, each sensed by a 0 V source in series. A negative feedback
    loop gives a positive Ti at low frequency. Alone it reads T high unless the impedance driving the
    node is far above the impedance loading it.
    """
    i_driver, i_load = _finite("current injection", i_driver, i_load)
    if np.any(i_load == 0):
        raise MeasureError("current injection: the load current is zero at some frequency")
    return -i_driver / i_load


def loop_gain_double_injection(voltage_gain, current_gain):
    """True loop gain T = (Tv Ti - 1) / (Tv + Ti + 2) from a voltage and a current injection at one break.

    Tv comes from loop_gain_voltage_injection and Ti from loop_gain_current_injection, both on the
    same frequency points. The result holds whatever the impedances on either side of the break.
    """
    voltage_gain, current_gain = _finite("double injection", voltage_gain, current_gain)
    denominator = voltage_gain + current_gain + 2
    if np.any(denominator == 0):
        raise MeasureError("double injection: Tv + Ti + 2 is zero at some frequency")
    return (voltage_gain * current_gain - 1) / denominator


def break_impedance_ratio(voltage_gain, current_gain):
    """Ratio Zd / Zl of the impedance driving the break to the one loading it, (1 + Tv) / (1 + Ti).

    The voltage injection alone is valid where the magnitude is far below 1, the current injection
    alone where it is far above 1.
    """
    voltage_gain, current_gain = _finite("double injection", voltage_gain, current_gain)
    if np.any(current_gain == -1):
        raise MeasureError("double injection: Ti is -1 at some frequency")
    return (1 + voltage_gain) / (1 + current_gain)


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


def stability_figures(frequency, loop_gain):
    """The figures of loop_figures, with the gain margin and its frequency and the count of unity-gain crossings.

    Returns the figures and every crossing.
    """
    figures, crossings = loop_figures(frequency, loop_gain)
    margin = gain_margin(frequency, loop_gain)
    figures.update(gain_margin_db=margin.margin, gain_margin_hz=margin.frequency, unity_crossings=len(crossings))
    return figures, crossings
