# Control logic bench tests

import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from valgap import Error

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "logic_bench.py"
CASES = ROOT / "tests" / "cases" / "logic"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)

# Load the script as a module, since scripts/ is not a package
spec = importlib.util.spec_from_file_location("logic_bench", SCRIPT)
logic_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_bench)


def case(name):
    print(f"reading {name}")
    return (CASES / name).read_text()


def run_script(folder, path=None):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if path is not None:
        environment["PATH"] = str(path)
    print(f"running {SCRIPT.name} in {folder}")
    done = subprocess.run([sys.executable, str(SCRIPT), str(folder)], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    print(done.stdout + done.stderr)
    return done.returncode, dict(FIGURE.findall(done.stdout)), done.stderr


# Figure lines, from the bench's output on the planted SW3 fault

def test_figures_of_good_output():
    assert logic_bench.read_figures(case("good.log")) == {"failures": 304, "reset_unknown": 513}


@pytest.mark.parametrize("name, message", [
    ("garbled.log", "garbled figure line"),
    ("missing.log", "no reset_unknown line"),
    ("duplicate.log", "failures is printed twice"),
    ("error.log", "reported an error"),
])
def test_broken_output(name, message):
    with pytest.raises(Error, match=message):
        logic_bench.read_figures(case(name))


def test_empty_output():
    with pytest.raises(Error, match="no failures or reset_unknown line"):
        logic_bench.read_figures("")


# Whole script

def test_real_bench_passes(tmp_path):
    status, figures, _ = run_script(tmp_path / "run")
    assert status == 0
    assert figures == {"failures": "0", "reset_unknown": "0"}
    assert (tmp_path / "run" / "vvp.log").is_file()


def test_missing_simulator_fails(tmp_path):
    empty = tmp_path / "bin"
    empty.mkdir()
    status, figures, errors = run_script(tmp_path / "run", path=empty)
    assert status != 0
    assert figures == {}
    assert "iverilog is not on the PATH" in errors
