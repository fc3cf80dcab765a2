# Control logic flow script tests

import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from valgap import Error

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "flow_control.py"
CASES = ROOT / "tests" / "cases" / "flow"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)

# Load the script as a module, since scripts/ is not a package
spec = importlib.util.spec_from_file_location("flow_control", SCRIPT)
flow_control = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_control)


def figures_of(name):
    print(f"reading {name}")
    return flow_control.figures(*flow_control.read_checks(CASES / name))


def run_script(arguments, environment):
    print(f"running {SCRIPT.name} {' '.join(arguments)}")
    done = subprocess.run([sys.executable, str(SCRIPT), *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    print(done.stdout + done.stderr)
    return done.returncode, dict(FIGURE.findall(done.stdout)), done.stderr


def test_routed_report_gives_its_figures():
    figures = figures_of("good.rpt")
    assert figures["setup_slack_ns"] == pytest.approx(7.461511, abs=1e-6)
    assert figures["hold_slack_ns"] == pytest.approx(0.230070, abs=1e-6)
    assert figures["violations"] == 0


def test_slack_per_corner():
    slacks, counts = flow_control.read_checks(CASES / "good.rpt")
    assert len(slacks) == 48
    assert slacks[("setup", "fast", "SW3")] == pytest.approx(7.775855, abs=1e-6)
    assert slacks[("hold", "slow", "SW1")] == pytest.approx(0.446398, abs=1e-6)
    assert counts == {"drc_markers": 0, "antenna_nets": 0}


def test_negative_slack_and_violations_add_up():
    figures = figures_of("negative.rpt")
    assert figures["setup_slack_ns"] == pytest.approx(-0.0125, abs=1e-6)
    assert figures["hold_slack_ns"] == pytest.approx(-0.0418, abs=1e-6)
    assert figures["violations"] == 3


@pytest.mark.parametrize("name, message", [
    ("unconstrained.rpt", "no constrained setup path through SW2 at the slow corner"),
    ("infinite.rpt", "reads as an unconstrained path"),
    ("garbled.rpt", "is not a number"),
    ("truncated.rpt", "stops before its end line"),
    ("missing_port.rpt", "has no slack for setup slow SW4"),
    ("no_markers.rpt", "drc_markers is 'none', not a count"),
])
def test_bad_report_fails(name, message):
    print(f"reading {name}")
    with pytest.raises(Error, match=re.escape(message)):
        flow_control.read_checks(CASES / name)


def test_missing_report_fails(tmp_path):
    with pytest.raises(Error, match="is missing"):
        flow_control.read_checks(tmp_path / "routed_checks.rpt")


def test_failed_flow_exits_without_figures(tmp_path):
    environment = dict(os.environ, FLOW_HOME=str(tmp_path / "no_flow"))
    environment.pop("SIGNOFF_DIR", None)
    status, figures, errors = run_script([str(tmp_path / "run")], environment)
    assert status != 0
    assert figures == {}
    assert "make exited with" in errors


def test_no_run_folder_fails():
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    status, figures, errors = run_script([], environment)
    assert status != 0
    assert figures == {}
    assert "name a run folder" in errors
