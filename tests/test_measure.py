# Measurement and raw file tests

import atexit
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np
import pytest

from tests.cases import make_cases as cases
from valgap.measure import (MeasureError, box_tc_ppm, break_impedance_ratio, gain_margin, loop_gain_current_injection,
                            loop_gain_double_injection, loop_gain_unity_follower, loop_gain_voltage_injection,
                            noise_rms, phase_margins, stability_figures, temperature_window, worst)
from valgap.rawfile import RawFileError, find_plot, load, read_raw

ROOT = Path(__file__).resolve().parents[1]

# Write the raw-file cases into a scratch folder, since no raw file is committed
CASES = Path(tempfile.mkdtemp(prefix="valgap_cases_"))
cases.main(CASES)
atexit.register(shutil.rmtree, CASES, ignore_errors=True)
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)


def two_pole_margin(gain, pole1, pole2):
    """Crossover in Hz and phase margin in degrees of gain / ((1 + jf/pole1)(1 + jf/pole2))."""
    a, b, c = 1 / (pole1 * pole2) ** 2, 1 / pole1 ** 2 + 1 / pole2 ** 2, 1 - gain ** 2
    crossover = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return crossover, 180 - math.degrees(math.atan(crossover / pole1) + math.atan(crossover / pole2))


def bisect(function, low, high):
    """Root of a function that changes sign once between low and high Hz, found in log frequency."""
    low, high = math.log(low), math.log(high)
    rising = function(math.exp(high)) > 0
    for _ in range(200):
        middle = (low + high) / 2
        if (function(math.exp(middle)) > 0) == rising:
            high = middle
        else:
            low = middle
    return math.exp((low + high) / 2)


def three_pole_figures(gain, poles):
    """Stability figures of gain / ((1 + jf/p1)(1 + jf/p2)(1 + jf/p3)), solved from the exact expression."""
    def magnitude(frequency):
        return gain / math.prod(math.hypot(1, frequency / pole) for pole in poles)

    def phase(frequency):
        return -sum(math.degrees(math.atan(frequency / pole)) for pole in poles)

    crossover = bisect(lambda frequency: math.log(magnitude(frequency)), 1e-3, 1e12)
    reversal = bisect(lambda frequency: phase(frequency) + 180, 1e-3, 1e12)
    return {"phase_margin_deg": 180 + phase(crossover), "crossover_hz": crossover,
            "gain_margin_db": -20 * math.log10(magnitude(reversal)), "gain_margin_hz": reversal,
            "dc_gain_db": 20 * math.log10(gain), "unity_crossings": 1}


def slope_ppm(t_low=-20.0, t_high=85.0):
    cold = cases.SLOPE_V + cases.SLOPE_V_PER_C * (t_low - 27)
    hot = cases.SLOPE_V + cases.SLOPE_V_PER_C * (t_high - 27)
    return (hot - cold) / ((hot + cold) / 2 * (t_high - t_low)) * 1e6


def parabola_ppm():
    v_max = cases.PARABOLA_V
    v_min = cases.PARABOLA_V - cases.PARABOLA_V_PER_C2 * (85 - cases.PARABOLA_VERTEX_C) ** 2
    return (v_max - v_min) / ((v_max + v_min) / 2 * 105) * 1e6


def run_post(script, folder):
    environment = dict(os.environ)
    if folder is None:
        environment.pop("SIGNOFF_DIR", None)
    else:
        environment["SIGNOFF_DIR"] = str(folder)
    done = subprocess.run([sys.executable, *f"scripts/{script}".split()], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    print(done.stdout + done.stderr)
    return done.returncode, {name: float(value) for name, value in FIGURE.findall(done.stdout)}


# Raw file reader

def test_ascii_real_plot():
    plot, = read_raw(CASES / "temperature_slope.raw")
    assert plot.name == "DC transfer characteristic"
    assert "make_cases.py" in plot.title
    temperature = plot.vector("temp-sweep")
    assert temperature[0] == -40 and temperature[-1] == 125 and len(temperature) == 34
    assert np.allclose(plot.vector("V(VREF)"), cases.SLOPE_V + cases.SLOPE_V_PER_C * (temperature - 27), rtol=1e-14)


def test_binary_real_plot():
    temperature, vref = load(CASES / "temperature_parabola.raw", "temp-sweep", "v(vref)")
    assert temperature[0] == 85 and temperature[-1] == -20
    expected = cases.PARABOLA_V - cases.PARABOLA_V_PER_C2 * (temperature - cases.PARABOLA_VERTEX_C) ** 2
    assert np.array_equal(vref, expected)


def test_ascii_complex_plots():
    plots = read_raw(CASES / "loop_two_pole.raw")
    assert [plot.name for plot in plots] == ["Operating Point", "AC Analysis"]
    plot = find_plot(plots, "frequency", "v(before)")
    assert plot.vector("frequency").dtype == float
    after, before = plot.vector("v(after)"), plot.vector("v(before)")
    assert np.allclose(after - before, 1, rtol=0, atol=1e-14)


def test_binary_complex_plot():
    frequency, vref = load(CASES / "buffer_two_pole.raw", "frequency", "v(vref)")
    assert frequency.dtype == float and frequency[0] == 1 and frequency[-1] == pytest.approx(1e9)
    assert vref.dtype == complex
    assert vref[0] == pytest.approx(1000 / 1001, rel=1e-6)


def test_binary_plots_in_one_file():
    plots = read_raw(CASES / "noise_flicker.raw")
    assert [plot.name for plot in plots] == ["Noise Spectral Density Curves", "Integrated Noise"]
    assert list(plots[1].vectors) == ["v(onoise_total)", "v(inoise_total)"]


def test_absent_vector():
    with pytest.raises(RawFileError, match="v\\(vbg\\)"):
        load(CASES / "temperature_slope.raw", "temp-sweep", "v(vbg)")


def test_ambiguous_plot():
    with pytest.raises(RawFileError, match="ambiguous"):
        load(CASES / "loop_two_pole.raw", "v(before)")


@pytest.mark.parametrize("name, message", [
    ("missing.raw", "no such file"),
    ("garbled.raw", "bad variable or point count"),
    ("truncated.raw", "truncated"),
    ("wrong_count.raw", "expected a plot header"),
])
def test_broken_raw_file(name, message):
    with pytest.raises(RawFileError, match=message):
        read_raw(CASES / name)


def test_empty_file(tmp_path):
    (tmp_path / "empty.raw").write_text("\n")
    with pytest.raises(RawFileError, match="empty"):
        read_raw(tmp_path / "empty.raw")


# Box temperature coefficient

def test_box_slope():
    temperature, vref = load(CASES / "temperature_slope.raw", "temp-sweep", "v(vref)")
    assert box_tc_ppm(temperature, vref) == pytest.approx(slope_ppm(), rel=1e-9)
    assert box_tc_ppm(temperature, vref, -40, 125) == pytest.approx(slope_ppm(-40, 125), rel=1e-9)


def test_box_falling_slope():
    temperature = np.linspace(-20, 85, 22)
    vref = 1.2 - 30e-6 * temperature
    expected = 30e-6 * 105 / ((1.2 + 20 * 30e-6 + 1.2 - 85 * 30e-6) / 2 * 105) * 1e6
    assert box_tc_ppm(temperature, vref) == pytest.approx(expected, rel=1e-9)


def test_box_parabola():
    temperature, vref = load(CASES / "temperature_parabola.raw", "temp-sweep", "v(vref)")
    assert box_tc_ppm(temperature, vref) == pytest.approx(parabola_ppm(), rel=1e-9)


def test_window_interpolates_the_ends():
    temperature = np.arange(-42.0, 130.0, 7.0)
    window, vref = temperature_window(temperature, 1.2 + 1e-4 * temperature)
    assert window[0] == -20 and window[-1] == 85
    assert vref[0] == pytest.approx(1.2 - 20e-4, rel=1e-12) and vref[-1] == pytest.approx(1.2 + 85e-4, rel=1e-12)


@pytest.mark.parametrize("temperature, message", [
    (np.linspace(0, 85, 18), "must cover"),
    (np.linspace(-20, 80, 21), "must cover"),
    (np.array([]), "empty"),
])
def test_box_short_sweep(temperature, message):
    with pytest.raises(MeasureError, match=message):
        box_tc_ppm(temperature, np.full(temperature.shape, 1.2))


def test_box_nan():
    temperature = np.linspace(-20, 85, 22)
    vref = np.full(22, 1.2)
    vref[5] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        box_tc_ppm(temperature, vref)


# Noise integral

def test_noise_white():
    frequency = np.logspace(0, 6, 61)
    density = np.full(61, 20e-9)
    assert noise_rms(frequency, density) == pytest.approx(20e-9 * math.sqrt(100e3 - 10), rel=1e-12)
    assert noise_rms(frequency, density, 15, 30e3) == pytest.approx(20e-9 * math.sqrt(30e3 - 15), rel=1e-12)


def test_noise_flicker():
    frequency = cases.decades(1, 1e6, 100)
    density = np.sqrt(1e-12 / frequency)
    assert noise_rms(frequency, density) == pytest.approx(math.sqrt(1e-12 * math.log(1e4)), rel=1e-4)


def test_noise_white_and_flicker():
    frequency, density = load(CASES / "noise_flicker.raw", "frequency", "onoise_spectrum")
    power = cases.WHITE_V ** 2 * ((100e3 - 10) + cases.FLICKER_CORNER_HZ * math.log(100e3 / 10))
    assert noise_rms(frequency, density) == pytest.approx(math.sqrt(power), rel=1e-4)


@pytest.mark.parametrize("low, high", [(20, 1e6), (1, 50e3)])
def test_noise_short_sweep(low, high):
    frequency = np.logspace(np.log10(low), np.log10(high), 50)
    with pytest.raises(MeasureError, match="must cover"):
        noise_rms(frequency, np.full(50, 1e-8))


def test_noise_nan():
    density = np.full(61, 1e-8)
    density[30] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        noise_rms(np.logspace(0, 6, 61), density)


# Loop gain and phase margin

def test_single_pole_margin():
    frequency = np.logspace(0, 8, 161)
    loop_gain = 1000 / (1 + 1j * frequency / 1e3)
    crossing, = phase_margins(frequency, loop_gain)
    assert crossing.frequency == pytest.approx(1e3 * math.sqrt(1000 ** 2 - 1), rel=1e-3)
    assert crossing.margin == pytest.approx(180 - math.degrees(math.atan(math.sqrt(1000 ** 2 - 1))), abs=0.05)


def test_voltage_injection_sign():
    frequency = np.logspace(0, 6, 61)
    loop_gain = 100 / (1 + 1j * frequency / 100)
    after = 1 / (1 + loop_gain)
    before = after - 1
    measured = loop_gain_voltage_injection(before, after)
    assert np.allclose(measured, loop_gain, rtol=1e-12)
    assert measured[0].real == pytest.approx(100, rel=1e-3)


def test_voltage_injection_two_pole():
    frequency, before, after = load(CASES / "loop_two_pole.raw", "frequency", "v(before)", "v(after)")
    crossing, = phase_margins(frequency, loop_gain_voltage_injection(before, after))
    crossover, margin = two_pole_margin(**cases.LOOP)
    assert margin == pytest.approx(52.56, abs=0.01)
    assert crossing.frequency == pytest.approx(crossover, rel=1e-3)
    assert crossing.margin == pytest.approx(margin, abs=0.05)


def test_unity_follower_two_pole():
    frequency, bufin, vref = load(CASES / "buffer_two_pole.raw", "frequency", "v(bufin)", "v(vref)")
    loop_gain = loop_gain_unity_follower(bufin, vref)
    assert np.allclose(loop_gain, cases.two_pole(frequency, **cases.BUFFER), rtol=1e-9)
    crossing, = phase_margins(frequency, loop_gain)
    crossover, margin = two_pole_margin(**cases.BUFFER)
    assert crossing.frequency == pytest.approx(crossover, rel=1e-3)
    assert crossing.margin == pytest.approx(margin, abs=0.05)


def test_every_crossing():
    frequency = np.array([1.0, 10.0, 100.0, 1000.0])
    loop_gain = np.array([10, 0.5, 2, 0.5]) * np.exp(1j * np.radians([-10, -100, -120, -150]))
    crossings = phase_margins(frequency, loop_gain)
    fraction = math.log(10) / math.log(20)
    assert [crossing.frequency for crossing in crossings] == pytest.approx([10 ** fraction, 10 ** 1.5, 10 ** 2.5])
    assert [crossing.margin for crossing in crossings] == pytest.approx([170 - 90 * fraction, 70, 45])
    assert worst([crossing.margin for crossing in crossings], "min") == pytest.approx(45)


def test_no_crossing():
    frequency = np.logspace(0, 6, 61)
    with pytest.raises(MeasureError, match="no unity-gain crossing"):
        phase_margins(frequency, 0.5 / (1 + 1j * frequency / 1e3))


def test_loop_nan():
    loop_gain = 100 / (1 + 1j * np.logspace(0, 6, 61))
    loop_gain[3] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        phase_margins(np.logspace(0, 6, 61), loop_gain)


# Worst-case picks

@pytest.mark.parametrize("values", [[45.0, 60.0, 52.5], [52.5, 60.0, 45.0]])
def test_worst(values):
    assert worst(values, "min") == 45.0
    assert worst(values, "max") == 60.0


@pytest.mark.parametrize("values, kind, message", [
    ([], "min", "no values"),
    ([1.0, math.nan], "max", "NaN"),
    ([1.0, 2.0], "mean", "kind"),
])
def test_worst_refuses(values, kind, message):
    with pytest.raises(MeasureError, match=message):
        worst(values, kind)


# Post scripts

@pytest.mark.parametrize("script, case, name, expected", [
    ("post_temperature.py", "temperature_slope.raw", "temperature.raw",
     {"box_ppm": slope_ppm(), "vref_cold_v": 1.2 - 47 * 50e-6, "vref_hot_v": 1.2 + 58 * 50e-6}),
    ("post_noise.py", "noise_flicker.raw", "noise.raw",
     {"vn_uvrms": 1e6 * cases.WHITE_V * math.sqrt(100e3 - 10 + 1e3 * math.log(1e4))}),
])
def test_post_script(tmp_path, script, case, name, expected):
    shutil.copy(CASES / case, tmp_path / name)
    code, figures = run_post(script, tmp_path)
    assert code == 0
    assert set(figures) == set(expected)
    for figure, value in expected.items():
        assert figures[figure] == pytest.approx(value, rel=1e-3, abs=0.05 if figure == "phase_margin_deg" else 0)


@pytest.mark.parametrize("script, name", [
    ("post_temperature.py", "temperature.raw"),
    ("post_noise.py", "noise.raw"),
    ("post_stability.py loop", "loop_v.raw"),
    ("post_stability.py buffer", "buffer_v.raw"),
])
@pytest.mark.parametrize("case", [None, "garbled.raw", "truncated.raw"])
def test_post_script_fails(tmp_path, script, name, case):
    if case:
        shutil.copy(CASES / case, tmp_path / name)
    code, figures = run_post(script, tmp_path)
    assert code != 0
    assert figures == {}


@pytest.mark.parametrize("script, case, name", [
    ("post_temperature.py", "nan.raw", "temperature.raw"),
    ("post_temperature.py", "temperature_slope.raw", "noise.raw"),
    ("post_stability.py loop", "buffer_two_pole.raw", "loop_v.raw"),
    ("post_temperature.py", None, None),
    ("post_stability.py", "loop_two_pole.raw", "loop.raw"),
])
def test_post_script_refuses(tmp_path, script, case, name):
    folder = tmp_path if case else None
    if case:
        shutil.copy(CASES / case, tmp_path / name)
    code, figures = run_post(script, folder)
    assert code != 0
    assert figures == {}


# Double injection and gain margin

def test_double_injection_recovers_the_loop():
    frequency = cases.decades(1, 1e9, 50)
    loop_gain = cases.three_pole(frequency, **cases.BROKEN_LOOP)
    driving, loading = cases.break_impedances(frequency)
    ratio = np.abs(driving / loading)
    assert ratio.min() == pytest.approx(1 / 3, rel=1e-3) and ratio.max() == pytest.approx(3, rel=1e-3)

    v_before, v_after, i_driver, i_load = cases.break_readings(loop_gain, driving, loading)
    voltage_gain = loop_gain_voltage_injection(v_before, v_after)
    current_gain = loop_gain_current_injection(i_driver, i_load)
    combined = loop_gain_double_injection(voltage_gain, current_gain)

    # Check the voltage run alone reads over twice the loop gain at the crossover and never crosses
    expected = three_pole_figures(**cases.BROKEN_LOOP)
    index = np.argmin(np.abs(frequency - expected["crossover_hz"]))
    assert abs(voltage_gain[index]) > 2 * abs(loop_gain[index])
    with pytest.raises(MeasureError, match="no unity-gain crossing"):
        phase_margins(frequency, voltage_gain)

    # Check the combination against the loop, relative where the loop gain is above -80 dB
    # Far below unity the subtraction in the numerator leaves only an absolute accuracy.
    significant = np.abs(loop_gain) > 1e-4
    assert np.max(np.abs(combined / loop_gain - 1)[significant]) < 1e-9
    assert np.max(np.abs(combined - loop_gain)) < 1e-12
    assert np.allclose(break_impedance_ratio(voltage_gain, current_gain), driving / loading, rtol=1e-9, atol=0)

    figures, _ = stability_figures(frequency, combined)
    reference, _ = stability_figures(frequency, loop_gain)
    for name in ("phase_margin_deg", "gain_margin_db"):
        assert figures[name] == pytest.approx(reference[name], abs=1e-6)
        assert figures[name] == pytest.approx(expected[name], abs=0.01)
    for name in ("crossover_hz", "gain_margin_hz"):
        assert figures[name] == pytest.approx(expected[name], rel=1e-3)
    assert figures["unity_crossings"] == 1


def test_double_injection_at_a_gate():
    # A small driving impedance against a gate still moves the gain margin that a voltage run reads,
    # because the loop gain near its -180 degree point is as small as the impedance ratio
    frequency = cases.decades(1, 1e9, 50)
    loop_gain = cases.three_pole(frequency, **cases.BROKEN_BUFFER)
    driving, loading = cases.gate_break_impedances(frequency)
    assert np.abs(driving / loading).max() == pytest.approx(cases.CGATE_F / cases.CLINE_F, rel=1e-3)

    v_before, v_after, i_driver, i_load = cases.break_readings(loop_gain, driving, loading)
    voltage_gain = loop_gain_voltage_injection(v_before, v_after)
    combined = loop_gain_double_injection(voltage_gain, loop_gain_current_injection(i_driver, i_load))
    expected = three_pole_figures(**cases.BROKEN_BUFFER)
    alone, _ = stability_figures(frequency, voltage_gain)
    figures, _ = stability_figures(frequency, combined)
    assert abs(alone["gain_margin_db"] - expected["gain_margin_db"]) > 10
    assert figures["gain_margin_db"] == pytest.approx(expected["gain_margin_db"], abs=0.01)
    assert figures["phase_margin_deg"] == pytest.approx(expected["phase_margin_deg"], abs=0.01)


def test_double_injection_ideal_breaks():
    loop_gain = 100 / (1 + 1j * np.logspace(0, 6, 61) / 100)
    assert np.allclose(loop_gain_double_injection(loop_gain, np.full(61, 1e15)), loop_gain, rtol=1e-12)
    assert np.allclose(loop_gain_double_injection(np.full(61, 1e15), loop_gain), loop_gain, rtol=1e-12)


def test_double_injection_refuses():
    with pytest.raises(MeasureError, match="Tv \\+ Ti \\+ 2"):
        loop_gain_double_injection(np.array([1.0, -3.0]), np.ones(2))
    with pytest.raises(MeasureError, match="NaN"):
        loop_gain_double_injection(np.array([1.0, np.nan]), np.ones(2))
    with pytest.raises(MeasureError, match="load current is zero"):
        loop_gain_current_injection(np.ones(2), np.array([1.0, 0.0]))


@pytest.mark.parametrize("phases, best_margin, worst_crossover, reversal_fraction", [
    ([-10, -100, -120, -150, -200], 170 - 90 * math.log(10) / math.log(20), 10 ** 2.5, 0.6),
    ([-10, -150, -120, -100, -200], 70, 10 ** 1.5, 0.8),
])
def test_stability_figures_pick_the_worst_crossing(phases, best_margin, worst_crossover, reversal_fraction):
    frequency = np.array([1.0, 10.0, 100.0, 1000.0, 1e4])
    loop_gain = np.array([10, 0.5, 2, 0.5, 0.1]) * np.exp(1j * np.radians(phases))
    figures, crossings = stability_figures(frequency, loop_gain)
    margins = [crossing.margin for crossing in crossings]
    assert len(crossings) == figures["unity_crossings"] == 3
    assert figures["phase_margin_deg"] == pytest.approx(45) == worst(margins, "min")
    assert worst(margins, "max") == pytest.approx(best_margin)
    assert figures["crossover_hz"] == pytest.approx(worst_crossover)

    # Take the gain margin above the last crossover, whichever crossing is worst
    assert figures["gain_margin_hz"] == pytest.approx(10 ** (3 + reversal_fraction))
    assert figures["gain_margin_db"] == pytest.approx(-20 * math.log10(0.5 * 0.2 ** reversal_fraction))


@pytest.mark.parametrize("gain", [4.0, 100.0])
def test_gain_margin_three_equal_poles(gain):
    # A gain above 8 makes the loop unstable, and its margin negative
    pole = 1e5
    frequency = cases.decades(1, 1e9, 50)
    reversal = gain_margin(frequency, gain / (1 + 1j * frequency / pole) ** 3)
    assert reversal.frequency == pytest.approx(math.sqrt(3) * pole, rel=1e-3)
    assert reversal.margin == pytest.approx(20 * math.log10(8 / gain), abs=0.01)


def test_stability_figures_three_equal_poles():
    gain, pole = 4.0, 1e5
    figures = three_pole_figures(gain, (pole, pole, pole))
    assert figures["gain_margin_db"] == pytest.approx(20 * math.log10(2), abs=1e-9)
    crossover = math.sqrt(gain ** (2 / 3) - 1)
    assert figures["phase_margin_deg"] == pytest.approx(180 - 3 * math.degrees(math.atan(crossover)))


def test_gain_margin_without_reversal_is_the_attenuation_at_the_end():
    frequency = cases.decades(1, 1e9, 50)
    loop_gain = cases.two_pole(frequency, **cases.LOOP)
    reversal = gain_margin(frequency, loop_gain)
    assert reversal.frequency == pytest.approx(1e9)
    assert reversal.margin == pytest.approx(-20 * math.log10(abs(loop_gain[-1])), abs=1e-9)


@pytest.mark.parametrize("stop, loop_gain, message", [
    (2e6, lambda frequency: 30 / (1 + 1j * frequency / 1e3) / (1 + 1j * frequency / 1e6), "does not reach -180"),
    (1.5e5, lambda frequency: 4 / (1 + 1j * frequency / 1e5) ** 3, "does not reach -180"),
])
def test_gain_margin_needs_the_phase_to_reach_minus_180(stop, loop_gain, message):
    frequency = cases.decades(1, stop, 50)
    with pytest.raises(MeasureError, match=message):
        gain_margin(frequency, loop_gain(frequency))
    with pytest.raises(MeasureError, match=message):
        stability_figures(frequency, loop_gain(frequency))


# Stability post script

@pytest.mark.parametrize("script, files, expected", [
    ("post_stability.py loop", {"loop_v_three_pole.raw": "loop_v.raw", "loop_i_three_pole.raw": "loop_i.raw"},
     three_pole_figures(**cases.BROKEN_LOOP)),
    ("post_stability.py buffer", {"buffer_v_three_pole.raw": "buffer_v.raw", "buffer_i_three_pole.raw": "buffer_i.raw"},
     three_pole_figures(**cases.BROKEN_BUFFER)),
])
def test_post_stability(tmp_path, script, files, expected):
    for case, name in files.items():
        shutil.copy(CASES / case, tmp_path / name)
    code, figures = run_post(script, tmp_path)
    assert code == 0
    assert set(figures) == set(expected)
    for figure, value in expected.items():
        if figure.endswith("_hz"):
            assert figures[figure] == pytest.approx(value, rel=1e-3)
        else:
            assert figures[figure] == pytest.approx(value, abs=0.01)


@pytest.mark.parametrize("voltage_case, current_case", [
    (None, "loop_i_three_pole.raw"),
    ("loop_v_three_pole.raw", None),
    ("garbled.raw", "loop_i_three_pole.raw"),
    ("loop_v_three_pole.raw", "garbled.raw"),
    ("loop_v_three_pole.raw", "truncated.raw"),
    ("loop_v_three_pole.raw", "loop_v_three_pole.raw"),
    ("loop_i_three_pole.raw", "loop_i_three_pole.raw"),
    ("loop_v_three_pole.raw", "loop_i_other_points.raw"),
])
@pytest.mark.parametrize("loop", ["loop", "buffer"])
def test_post_stability_loop_fails(tmp_path, loop, voltage_case, current_case):
    for case, name in ((voltage_case, f"{loop}_v.raw"), (current_case, f"{loop}_i.raw")):
        if case:
            shutil.copy(CASES / case, tmp_path / name)
    code, figures = run_post(f"post_stability.py {loop}", tmp_path)
    assert code != 0
    assert figures == {}


def test_post_stability_buffer_fails(tmp_path):
    shutil.copy(CASES / "buffer_two_pole.raw", tmp_path / "buffer_v.raw")
    shutil.copy(CASES / "buffer_i_three_pole.raw", tmp_path / "buffer_i.raw")
    code, figures = run_post("post_stability.py buffer", tmp_path)
    assert code != 0
    assert figures == {}


def test_post_stability_buffer_without_reversal(tmp_path):
    shutil.copy(CASES / "buffer_v_two_pole.raw", tmp_path / "buffer_v.raw")
    shutil.copy(CASES / "buffer_i_two_pole.raw", tmp_path / "buffer_i.raw")
    code, figures = run_post("post_stability.py buffer", tmp_path)
    assert code == 0
    assert figures["gain_margin_hz"] == pytest.approx(1e7)
    end_gain = abs(cases.two_pole(1e7, **cases.LOOP))
    assert figures["gain_margin_db"] == pytest.approx(-20 * math.log10(end_gain), abs=0.01)
