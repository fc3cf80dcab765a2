# Layout rule tests

import atexit
import importlib.util
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import pytest

from tests.cases import rule_layouts as layouts
from valgap.layout_rules import LAYERS, RULE_NAMES, LayoutRuleError, check_all, check_latchup, check_wide_spacing

ROOT = Path(__file__).resolve().parents[1]

# Draw the layouts into a scratch folder, since no GDS is committed
CASES = Path(tempfile.mkdtemp(prefix="valgap_layouts_"))
layouts.main(CASES)
atexit.register(shutil.rmtree, CASES, ignore_errors=True)
RULE_LINE = re.compile(r"^rule (\S+): (\d+) violations$", re.M)
BROKEN = [name for name, rule in layouts.CASES.items() if rule]
KEPT = [name for name, rule in layouts.CASES.items() if not rule]


def run_check(gds, top=layouts.TOP):
    done = subprocess.run([sys.executable, "scripts/check_layout_rules.py", str(gds), top], cwd=ROOT,
                          capture_output=True, text=True)
    print(done.stdout + done.stderr)
    return done.returncode, done.stdout, done.stderr


def counts(output):
    return {name: int(count) for name, count in RULE_LINE.findall(output)}


# Script on the drawn cases

@pytest.mark.parametrize("case", BROKEN)
def test_broken_layout_fails(case):
    code, output, _ = run_check(CASES / f"{case}.gds")
    found = counts(output)
    rule = layouts.CASES[case]
    assert code != 0
    assert list(found) == RULE_NAMES
    assert found[rule] > 0
    assert all(count == 0 for name, count in found.items() if name != rule)
    assert output.splitlines()[-1] == f"layout_rules: {found[rule]} violations"


@pytest.mark.parametrize("case", KEPT)
def test_kept_layout_passes(case):
    code, output, _ = run_check(CASES / f"{case}.gds")
    assert code == 0
    assert counts(output) == dict.fromkeys(RULE_NAMES, 0)
    assert output.splitlines()[-1] == "layout_rules: 0 violations"


def test_missing_file_fails():
    code, output, errors = run_check(CASES / "absent.gds")
    assert code != 0
    assert "no such file" in errors
    assert not re.search(r"^layout_rules:", output, re.M)


def test_garbled_file_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("HEADER 600\nBGNLIB\n")
    code, output, errors = run_check(garbled)
    assert code != 0
    assert "not a GDS stream" in errors


def test_truncated_file_fails(tmp_path):
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes((CASES / "m1_e_break.gds").read_bytes()[:60])
    code, _, errors = run_check(truncated)
    assert code != 0
    assert "unreadable GDS" in errors


def test_missing_top_cell_fails():
    code, _, errors = run_check(CASES / "lu_b_keep.gds", "core")
    assert code != 0
    assert "no cell named core" in errors


def test_empty_layout_fails():
    code, _, errors = run_check(CASES / "empty.gds")
    assert code != 0
    assert "holds no shapes" in errors


def test_rule_that_cannot_run_fails(capsys):
    spec = importlib.util.spec_from_file_location("check_layout_rules", ROOT / "scripts/check_layout_rules.py")
    script = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(script)

    def broken(design):
        raise RuntimeError("no measurement")

    script.rule_checks = lambda: [("LU.b", broken), ("M1.e", lambda design: [])]
    code = script.main([str(CASES / "lu_b_keep.gds"), layouts.TOP])
    output = capsys.readouterr().out
    print(output)
    assert code != 0
    assert "rule LU.b: did not run: RuntimeError: no measurement" in output
    assert "rule M1.e: 0 violations" in output
    assert output.splitlines()[-1] == "layout_rules: 0 violations, rules not run: LU.b"


# Module functions

def test_far_part_of_long_diffusion_is_reported():
    violation, = check_latchup(CASES / "lu_b_partial_break.gds", layouts.TOP)["LU.b"]
    assert (violation.box.left, violation.box.right) == pytest.approx((21.0, 25.0), abs=1e-9)
    assert violation.location == pytest.approx((23.0, 0.5), abs=1e-9)


def test_wide_spacing_reports_space_and_run():
    violations = check_wide_spacing(CASES / "m3_f_break.gds", layouts.TOP)
    assert set(violations) == set(RULE_NAMES) - {"LU.b"}
    violation, = violations["M3.f"]
    assert "space 0.500 um over 12.000 um" in violation.text
    assert violations["M3.e"] == []


def test_check_all_covers_every_rule():
    assert list(check_all(CASES / "tm2_br_keep.gds", layouts.TOP)) == RULE_NAMES


@pytest.mark.parametrize("name, top, message", [
    ("absent.gds", layouts.TOP, "no such file"),
    ("empty.gds", layouts.TOP, "holds no shapes"),
    ("lu_b_keep.gds", "core", "no cell named"),
])
def test_module_refuses_unusable_input(name, top, message):
    with pytest.raises(LayoutRuleError, match=message):
        check_all(CASES / name, top)


def test_layers_match_kit_table():
    tech = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.tech/klayout/tech"
    tables = sorted(tech.glob("*.lyp"))
    assert tables, f"no KLayout layer table of the kit in {tech}"
    kit = dict(re.findall(r"<name>([^<]+)</name>\s*<source>(\d+/\d+)@?\d*</source>", tables[0].read_text()))
    for name, (layer, datatype) in LAYERS.items():
        kit_name = name if "." in name else f"{name}.drawing"
        assert kit[kit_name] == f"{layer}/{datatype}", name
