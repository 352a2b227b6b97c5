#!/usr/bin/env python3
"""Logic bench."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"

MODEL = ROOT / "model" / "ragscale_model.sv"
RTL = ROOT / "rtl" / "ragscale_logic.sv"
GATES = ROOT / "build" / "logic" / "ragscale_logic.v"
KIT_MODELS = [KIT / "primitives.v", KIT / "sky130_fd_sc_hd.v"]
GATE_DEFINES = ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"]

BENCHES = {
    "model": (ROOT / "tests" / "logic" / "ragscale_model_tb.sv",
              re.compile(r"ragscale_model_tb: (\d+) checks, (\d+) failures"), ("checks", "failures")),
    "reset": (ROOT / "tests" / "logic" / "ragscale_reset_tb.sv",
              re.compile(r"ragscale_reset_tb: (\d+) samples, (\d+) unknown outputs"), ("samples", "unknown outputs")),
}
VIEWS = ["rtl", "gates"]
ROUTED = "routed"


class LogicError(Exception):
    pass


def read_result(path, pattern):
    """Return the two counts on the last line of a bench log."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise LogicError(f"{path}: cannot read the log ({error.strerror})") from None
    number = len(lines)
    while number > 0 and not lines[number - 1].strip():
        number -= 1
    if number == 0:
        raise LogicError(f"{path}: the log is empty, no result line")
    line = lines[number - 1].strip()
    match = pattern.fullmatch(line)
    if not match:
        raise LogicError(f"{path}:{number}: last line is not a result line: {line!r}")
    total, count = int(match.group(1)), int(match.group(2))
    if total == 0:
        raise LogicError(f"{path}:{number}: the bench checked nothing")
    return total, count


def results(directory, view):
    """Return the count of checks and the count found by each bench on one view."""
    found = {}
    for bench, (_, pattern, words) in BENCHES.items():
        path = Path(directory) / f"{bench}_{view}.log"
        total, count = read_result(path, pattern)
        print(f"logic: {bench} bench on {view}: {total} {words[0]}, {count} {words[1]}", flush=True)
        found[bench] = (total, count)
    return found


def figures(directory):
    """Sum the failures and the unknown outputs of both views."""
    sums = {bench: 0 for bench in BENCHES}
    for view in VIEWS:
        for bench, (_, count) in results(directory, view).items():
            sums[bench] += count
    return sums["model"], sums["reset"]


def routed_figures(directory):
    """Return the failures and unknown outputs of the routed netlist, each bench held to the checks of the RTL."""
    reference = results(directory, "rtl")
    routed = results(directory, ROUTED)
    for bench, (_, _, words) in BENCHES.items():
        if routed[bench][0] != reference[bench][0]:
            path = Path(directory) / f"{bench}_{ROUTED}.log"
            raise LogicError(f"{path}: {routed[bench][0]} {words[0]} on the routed netlist, "
                             f"where the RTL gave {reference[bench][0]}")
    return routed["model"][1], routed["reset"][1]


def sources(bench, view, netlist=None):
    if view == "rtl":
        return ["-g2012", str(BENCHES[bench][0]), str(MODEL), str(RTL)]
    netlist = netlist or GATES
    return ["-g2012"] + GATE_DEFINES + [str(BENCHES[bench][0]), str(MODEL), str(netlist)] + [str(path) for path in KIT_MODELS]


def run(command, log, what):
    print(f"logic: running {what}", flush=True)
    try:
        result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        raise LogicError(f"{what}: cannot start {command[0]} ({error.strerror})") from None
    Path(log).write_text(result.stdout)
    if result.returncode != 0:
        tail = "\n".join(result.stdout.splitlines()[-5:])
        raise LogicError(f"{what} exited with {result.returncode}, see {log}\n{tail}")


def simulate(directory, view, netlist=None):
    """Compile and run each bench on one view, a log each."""
    for bench in BENCHES:
        simulation = Path(directory) / f"{bench}_{view}.vvp"
        run(["iverilog", "-o", str(simulation)] + sources(bench, view, netlist),
            Path(directory) / f"{bench}_{view}.iverilog.log", f"iverilog for the {bench} bench on {view}")
        run(["vvp", "-n", str(simulation)], Path(directory) / f"{bench}_{view}.log",
            f"the {bench} bench on {view}")


def main():
    try:
        directory = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        print(f"logic: environment lacks {missing}", file=sys.stderr)
        return 2
    needed = [MODEL, RTL] + [bench[0] for bench in BENCHES.values()] + KIT_MODELS
    for path in needed:
        if not path.is_file():
            print(f"logic: {path} not found", file=sys.stderr)
            return 2
    if not GATES.is_file():
        print(f"logic: {GATES} not found (run make logic)", file=sys.stderr)
        return 2

    try:
        # Run both benches on each view
        for view in VIEWS:
            simulate(directory, view)
        failures, unknowns = figures(directory)
    except LogicError as error:
        print(f"logic: error: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
