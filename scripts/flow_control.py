#!/usr/bin/env python3
# Control logic flow

import math
import os
import re
import subprocess
import sys
from pathlib import Path

# Put the project root on the path, since the script runs as a plain file
ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from valgap import Error

CONFIG = ROOT / "flow" / "config.mk"
CHECKS_SCRIPT = ROOT / "flow" / "report.tcl"
DESIGN = "valgap_control"
PLATFORM = "ihp-sg13g2"
PORTS = ("EN", "TRIM0", "TRIM1", "TRIM2", "TRIM3", "TRIM4",
         "PDB", "SW0", "SW1", "SW2", "SW3", "SW4")
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
COUNTS = ("drc_markers", "antenna_nets")
STAGE = re.compile(r"^Running (\S+), stage (\S+)")

# Treat a slack this large as OpenSTA's infinity, which an unconstrained path gets
UNCONSTRAINED_NS = 1e6


def run_folder():
    if len(sys.argv) > 2:
        raise Error("usage: flow_control.py [RUN_FOLDER]")
    if len(sys.argv) == 2:
        return Path(sys.argv[1]).resolve()
    if not os.environ.get("SIGNOFF_DIR"):
        raise Error("name a run folder, or run under signoff")
    return Path(os.environ["SIGNOFF_DIR"]).resolve() / "orfs"


def make(work, log, *arguments):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise Error("FLOW_HOME is not set")
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", *arguments]
    print(f"flow_control: {' '.join(command)}", flush=True)

    # Keep the whole log, and echo the stages as they start
    with open(log, "w") as handle:
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            handle.write(line)
            stage = STAGE.match(line)
            if stage:
                print(f"flow_control: stage {stage.group(2)} ({stage.group(1)})", flush=True)
        status = process.wait()
    if status != 0:
        sys.stderr.writelines(log.read_text().splitlines(keepends=True)[-20:])
        raise Error(f"make exited with {status}, see {log}")


def slack_value(text, where):
    try:
        value = float(text)
    except ValueError:
        raise Error(f"{where}: slack {text!r} is not a number") from None
    if not math.isfinite(value) or abs(value) >= UNCONSTRAINED_NS:
        raise Error(f"{where}: slack {text} reads as an unconstrained path")
    return value


def read_checks(path):
    """Slack in ns by (check, corner, port), and the violation counts, from the routed block's report."""
    if not path.is_file():
        raise Error(f"{path} is missing")
    slacks = {}
    counts = {}
    ended = False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        where = f"{path.name}:{number}"
        fields = line.split()
        if not fields:
            continue
        if ended:
            raise Error(f"{where}: text after the end line")
        if fields == ["end"]:
            ended = True
        elif fields[0] == "slack" and len(fields) == 5:
            key = tuple(fields[1:4])
            check, corner, port = key
            if check not in CHECKS or corner not in CORNERS or port not in PORTS:
                raise Error(f"{where}: unknown check, corner or port in {line!r}")
            if key in slacks:
                raise Error(f"{where}: {check} slack of {port} at {corner} given twice")
            if fields[4] == "none":
                raise Error(f"{where}: no constrained {check} path through {port} at the {corner} corner")
            slacks[key] = slack_value(fields[4], where)
        elif fields[0] in COUNTS and len(fields) == 2:
            if fields[0] in counts:
                raise Error(f"{where}: {fields[0]} given twice")
            if not fields[1].isdigit():
                raise Error(f"{where}: {fields[0]} is {fields[1]!r}, not a count")
            counts[fields[0]] = int(fields[1])
        else:
            raise Error(f"{where}: unreadable line {line!r}")

    # Check that nothing is left out
    if not ended:
        raise Error(f"{path.name} stops before its end line")
    missing = [f"{check} {corner} {port}" for check in CHECKS for corner in CORNERS for port in PORTS
               if (check, corner, port) not in slacks]
    if missing:
        raise Error(f"{path.name} has no slack for {', '.join(missing)}")
    for name in COUNTS:
        if name not in counts:
            raise Error(f"{path.name} has no {name}")
    return slacks, counts


def figures(slacks, counts):
    return {
        "setup_slack_ns": min(value for (check, _, _), value in slacks.items() if check == "setup"),
        "hold_slack_ns": min(value for (check, _, _), value in slacks.items() if check == "hold"),
        "violations": sum(counts.values()),
    }


def main():
    work = run_folder()
    work.mkdir(parents=True, exist_ok=True)
    print(f"flow_control: running the flow in {work}", flush=True)
    make(work, work / "flow.log", "finish")
    results = work / "results" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    gds = results / "6_final.gds"
    if not gds.is_file():
        raise Error(f"the flow wrote no {gds}")
    print(f"flow_control: GDS written to {gds}", flush=True)
    print("flow_control: note: LVS of the routed logic is not run, because the platform names no "
          "KLayout LVS deck and the flow's make lvs compares nothing", flush=True)

    # Time the routed block at both corners and count its violations
    print("flow_control: checking 6_final.odb with its extracted parasitics", flush=True)
    make(work, work / "routed_checks.log", "run", f"RUN_SCRIPT={CHECKS_SCRIPT}", "RUN_LOG_NAME_STEM=routed_checks")
    slacks, counts = read_checks(reports / "routed_checks.rpt")
    for corner in CORNERS:
        setup = min(value for (check, at, _), value in slacks.items() if check == "setup" and at == corner)
        hold = min(value for (check, at, _), value in slacks.items() if check == "hold" and at == corner)
        print(f"flow_control: {corner} corner, worst setup slack {setup:.4f} ns, worst hold slack {hold:.4f} ns",
              flush=True)
    print(f"flow_control: {counts['drc_markers']} routing violations, {counts['antenna_nets']} antenna violations",
          flush=True)

    for name, value in figures(slacks, counts).items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except Error as error:
        sys.exit(f"flow_control: error: {error}")
