# Enable cycle bench measurements

import math
import re
import subprocess

import pytest
from scipy.optimize import brentq

from tests.cases import enable_cycle_decks as cases

FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)
NAMES = ("overshoot_mv", "settle_pct", "vbg_peak_v", "settle_time_us", "vce_max_v", "collector_min_v",
         "vref_final", "reference_drift_uv")


def run(tmp_path, text):
    """Run a synthetic deck and return its exit code, its figures by name and its output."""
    path = tmp_path / "enable_cycle.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    output = done.stdout + done.stderr
    figures = {name: [] for name in NAMES}
    for name, value in FIGURE.findall(output):
        if name in figures:
            figures[name].append(float(value))
    return done.returncode, figures, output


def bump_settles_us(height, tau):
    """Time after the rise at which a bump of height, peaking at tau, falls through 0.1% of VREF."""
    ratio = 1e-3 * cases.VREF_V / height
    return 1e6 * tau * brentq(lambda x: x * math.exp(1 - x) - ratio, 1, 100)


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    code, figures, output = run(tmp_path_factory.mktemp("enable_cycle"), cases.deck())
    assert code == 0, output
    return figures


def dip_pct(depth, tau_us, after_us=50):
    return 100 * depth * math.exp(-after_us / tau_us) / cases.VREF_V


def test_reference_is_the_settled_vref(figures):
    assert figures["vref_final"] == [pytest.approx(cases.VREF_V, abs=2e-6)]
    assert figures["reference_drift_uv"] == [pytest.approx(0, abs=1.5)]


def test_overshoot(figures):
    bump, dip, flat, small, deep = figures["overshoot_mv"]
    assert bump == pytest.approx(20.0, abs=0.05)
    assert small == pytest.approx(5.0, abs=0.05)
    assert -0.05 < dip <= 0.0
    assert -0.05 < deep <= 0.0
    assert 0.0 <= flat < 0.1


def test_settle_at_50us(figures):
    assert figures["settle_pct"][1] == pytest.approx(dip_pct(0.6, 6), rel=0.02)
    assert figures["settle_pct"][4] == pytest.approx(dip_pct(1.0, 8), rel=0.02)
    assert figures["settle_pct"][0] < 1e-3


def test_time_to_settle(figures):
    bump, dip, flat, small, deep = figures["settle_time_us"]
    assert bump == pytest.approx(bump_settles_us(20e-3, 4e-6), abs=0.1)
    assert dip == pytest.approx(6 * math.log(0.6 / (1e-3 * cases.VREF_V)), abs=0.1)
    assert flat == 0.0
    assert small == pytest.approx(bump_settles_us(5e-3, 3e-6), abs=0.1)
    assert deep == pytest.approx(8 * math.log(1.0 / (1e-3 * cases.VREF_V)), abs=0.1)


def test_later_restarts_keep_the_settled_reference(tmp_path):
    # VREF steps 0.5 mV down at the third rise and stays there, so every later restart reads it
    step_v = 0.5e-3
    restarts = cases.RESTARTS[:2] + (("step", step_v, 0.0),) + cases.RESTARTS[3:]
    code, figures, output = run(tmp_path, cases.deck(restarts=restarts))
    assert code == 0, output
    step_pct = 100 * step_v / cases.VREF_V
    settle = figures["settle_pct"]
    assert settle[2] == pytest.approx(step_pct, rel=0.01)
    assert settle[3] == pytest.approx(step_pct, rel=0.01)
    assert settle[4] == pytest.approx(step_pct + dip_pct(1.0, 8), rel=0.01)
    assert figures["overshoot_mv"][2] == pytest.approx(-0.5, abs=0.002)


@pytest.mark.parametrize("drift_v_per_s, stops", [(0.25, False), (1.0, True)])
def test_drifting_reference_stops_the_run(tmp_path, drift_v_per_s, stops):
    # The ramp moves VREF by drift_v_per_s times 20 us between the two windows before the first fall
    code, figures, output = run(tmp_path, cases.deck(drift_v_per_s=drift_v_per_s))
    assert figures["reference_drift_uv"] == [pytest.approx(1e6 * drift_v_per_s * 20e-6, abs=1.5)]
    if stops:
        assert code != 0
        assert "VREF still moves" in output
        assert figures["overshoot_mv"] == []
    else:
        assert code == 0, output
        assert len(figures["overshoot_mv"]) == len(cases.RESTARTS)


def test_vbg_peak_after_each_rise(figures):
    assert figures["vbg_peak_v"] == pytest.approx(list(cases.VBG_PEAKS_V), abs=1e-3)


@pytest.mark.parametrize("high, low", [((0.05, 0.02), (-0.05, -0.12)), ((0.02, 0.05), (-0.12, -0.05))])
def test_worst_collector_in_both_orders(tmp_path, high, low):
    code, figures, output = run(tmp_path, cases.deck(vce_high_v=high, collector_low_v=low))
    assert code == 0, output
    assert figures["vce_max_v"] == [pytest.approx(0.95, abs=1e-3)]
    assert figures["collector_min_v"] == [pytest.approx(-0.12, abs=2e-3)]


def test_unsettled_restart_stops_the_run(tmp_path):
    restarts = cases.RESTARTS[:3] + (("dip", 0.5, 30e-6),)
    code, figures, output = run(tmp_path, cases.deck(restarts=restarts))
    assert code != 0
    assert "not within 0.1%" in output
    assert len(figures["settle_time_us"]) == 3


def test_missing_vbg_gives_no_figures(tmp_path):
    code, figures, output = run(tmp_path, cases.deck(with_vbg=False))
    assert "no such vector" in output
    assert figures["vbg_peak_v"] == []
    assert figures["overshoot_mv"] == []
