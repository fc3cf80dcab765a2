#!/usr/bin/env python3
# Layout rule check

import sys
from pathlib import Path

# Put the project root on the path, since the script runs as a plain file
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from valgap.layout_rules import Design, LayoutRuleError, rule_checks

SHOWN = 5


def main(arguments):
    if len(arguments) != 2:
        print("usage: check_layout_rules.py GDS TOPCELL", file=sys.stderr)
        return 2
    gds, top = arguments

    # Load the top cell
    print(f"check_layout_rules: reading {gds}, top cell {top}", flush=True)
    try:
        design = Design(gds, top)
    except LayoutRuleError as error:
        print(f"check_layout_rules: error: {error}", file=sys.stderr)
        return 2
    box = design.box(design.top.bbox())
    print(f"check_layout_rules: extent {box.width():.2f} x {box.height():.2f} um", flush=True)

    # Run each rule on its own
    # A rule that raises is reported and the rest still run, so one report names every rule that did not.
    total = 0
    failed = []
    for name, check in rule_checks():
        try:
            violations = check(design)
        except Exception as error:
            print(f"rule {name}: did not run: {type(error).__name__}: {error}", flush=True)
            failed.append(name)
            continue
        total += len(violations)
        print(f"rule {name}: {len(violations)} violations", flush=True)
        for violation in violations[:SHOWN]:
            print(f"  {violation}")
        if len(violations) > SHOWN:
            print(f"  and {len(violations) - SHOWN} more")

    # Summarize
    if failed:
        print(f"layout_rules: {total} violations, rules not run: {', '.join(failed)}")
        return 2
    print(f"layout_rules: {total} violations")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
