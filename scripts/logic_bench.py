#!/usr/bin/env python3
# Control logic bench in Icarus

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

# Put the project root on the path, since the script runs as a plain file
ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from valgap import Error

SOURCES = ["rtl/valgap_control.sv", "benches/valgap_control_tb.sv"]
TOP = "valgap_control_tb"
IMAGE = "valgap_control_tb.vvp"
FIGURES = ("failures", "reset_unknown")
FIGURE_START = re.compile(r"^\s*(failures|reset_unknown)\b")
FIGURE_LINE = re.compile(r"^(failures|reset_unknown) = (\d+)$")
ERROR_LINE = re.compile(r"\b(error|fatal)\b", re.I)


def run_folder(arguments):
    if len(arguments) > 1:
        raise Error("usage: logic_bench.py [FOLDER]")
    if arguments:
        folder = Path(arguments[0])
    elif os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        raise Error("SIGNOFF_DIR is not set and no folder was given")
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def run(command, folder, log_name):
    tool = shutil.which(command[0])
    if tool is None:
        raise Error(f"{command[0]} is not on the PATH")
    print(f"logic_bench: running {' '.join(command)}", flush=True)
    done = subprocess.run([tool, *command[1:]], cwd=folder, stdin=subprocess.DEVNULL,
                          capture_output=True, text=True)
    log = folder / log_name
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        tail = (done.stdout + done.stderr).strip().splitlines()[-5:]
        raise Error(f"{command[0]} exited with {done.returncode} (log {log}): " + " | ".join(tail))
    return done.stdout, done.stderr


def read_figures(text):
    """Failures and unknown reset outputs from the bench's output, which must hold each exactly once."""
    figures = {}
    for line in text.splitlines():
        if ERROR_LINE.search(line):
            raise Error(f"the simulator reported an error: {line.strip()}")
        if not FIGURE_START.match(line):
            continue
        match = FIGURE_LINE.match(line.rstrip())
        if match is None:
            raise Error(f"garbled figure line: {line.strip()!r}")
        name, value = match.groups()
        if name in figures:
            raise Error(f"{name} is printed twice")
        figures[name] = int(value)
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise Error(f"the bench printed no {' or '.join(missing)} line")
    return figures


def main():
    folder = run_folder(sys.argv[1:])
    print(f"logic_bench: working in {folder}", flush=True)
    sources = [ROOT / source for source in SOURCES]
    for source in sources:
        if not source.is_file():
            raise Error(f"{source} not found")

    # Compile the RTL with the bench
    _, warnings = run(["iverilog", "-g2012", "-Wall", "-s", TOP, "-o", IMAGE, *map(str, sources)],
                      folder, "iverilog.log")
    for line in warnings.splitlines():
        print(f"logic_bench: iverilog: {line}", flush=True)

    # Simulate, with $stop acting as $finish so that vvp never waits for input
    output, errors = run(["vvp", "-n", IMAGE], folder, "vvp.log")
    for line in (output + errors).splitlines():
        if not FIGURE_START.match(line):
            print(f"logic_bench: vvp: {line}", flush=True)

    figures = read_figures(output + errors)
    for name in FIGURES:
        print(f"{name} = {figures[name]}")


if __name__ == "__main__":
    try:
        main()
    except Error as error:
        sys.exit(f"logic_bench: error: {error}")
