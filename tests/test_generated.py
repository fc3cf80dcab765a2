# Generated netlists against their generators

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def run_check(script):
    print(f"checking {script}")
    return subprocess.run([sys.executable, script, "--check"], cwd=ROOT, capture_output=True, text=True)


def test_control_netlist_matches_rtl():
    result = run_check("scripts/synth_control.py")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "up to date" in result.stdout


def test_probed_top_matches_top_level():
    result = run_check("scripts/make_probed_top.py")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "up to date" in result.stdout
