#!/usr/bin/env python3
"""Linearity bench."""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import core_deck  # noqa: E402
import linearity  # noqa: E402
import waveform  # noqa: E402

# Sweep steps of each mode: 0 is code 0, 1 to N turn on the first N unary
# cells in sequence order, and the next four turn on one binary weight alone.
MODES = {10: 63, 8: 15}


def labels(unary_count):
    return (["zero"] + [f"u{n}" for n in range(1, unary_count + 1)]
            + [f"b{bit}" for bit in range(4)])


def stimulus():
    """Driver inputs as a function of the step voltage and the unary limit."""
    lines = []
    for cell in range(63):
        lines.append(f"bstep_{cell} drive_{cell} 0 V = {{vdd}} * u(v(step) - {cell} - 0.5)"
                     f" * u(v(unary_limit) + 0.5 - v(step))")
        lines.append(f"rdrive_{cell} drive_{cell} unary_on_{cell} 1k")
    for bit in range(4):
        lines.append(f"bbit_{bit} drive_b{bit} 0 V = {{vdd}} * u(v(step) - v(unary_limit) - {bit} - 0.5)"
                     f" * u(v(unary_limit) + {bit} + 1.5 - v(step))")
        lines.append(f"rdrive_b{bit} drive_b{bit} binary_on_{bit} 1k")
    return lines


def deck(header, netlist, directory):
    lines = core_deck.circuit("ragscale linearity, cell currents at every unary step and binary weight",
                              header, netlist)
    lines += [
        "",
        "* mode, step and limit",
        "vmode mode_source 0 {vdd}",
        "rmode mode_source ext_on 1k",
        "vstep step 0 0",
        "vlimit unary_limit 0 63",
    ]
    lines += stimulus()
    lines += core_deck.control_start(directory)
    lines += [
        "dc vstep 0 67 1",
        f"wrdata {directory}/steps10.txt i(vmeas_p)",
        "alter vmode dc=0",
        "alter vlimit dc=15",
        "dc vstep 0 19 1",
        f"wrdata {directory}/steps8.txt i(vmeas_p)",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def records(directory):
    """Turn the two sweeps into labelled outp currents."""
    out = []
    for mode, unary_count in MODES.items():
        path = Path(directory) / f"steps{mode}.txt"
        step, vectors = waveform.read_wrdata(path, ["i(vmeas_p)"], single_scale=True)
        current = vectors["i(vmeas_p)"]
        names = labels(unary_count)
        if len(step) != len(names):
            raise RuntimeError(f"{path}: {len(step)} points, expected {len(names)}")
        for index, (value, name) in enumerate(zip(step, names)):
            if abs(value - index) > 1e-6:
                raise RuntimeError(f"{path}: point {index} is at step {value}")
            out.append(f"{mode} {name} {current[index]:.9e}")
    return out


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        directory = os.environ["SIGNOFF_DIR"]
    except KeyError as missing:
        print(f"linearity: environment lacks {missing}", file=sys.stderr)
        return 2
    for path in core_deck.missing_inputs():
        print(f"linearity: {path} not found (run make first)", file=sys.stderr)
        return 2

    # write and run the deck
    core_deck.write_compat(directory, "linearity")
    deck_path = Path(directory) / "linearity.sp"
    deck_path.write_text(deck(header, netlist, directory))
    print("linearity: running ngspice on", deck_path, flush=True)
    result = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=directory,
                            capture_output=True, text=True)
    (Path(directory) / "ngspice.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        print(f"linearity: ngspice failed with exit {result.returncode}, see ngspice.log", file=sys.stderr)
        return 1

    # combine cell currents
    record_path = Path(directory) / "cells.txt"
    record_path.write_text("# mode label outp current (A)\n" + "\n".join(records(directory)) + "\n")
    return linearity.main([str(record_path), "--curve", str(Path(directory) / "curve.csv")])


if __name__ == "__main__":
    sys.exit(main())
