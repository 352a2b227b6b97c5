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

# Unary cells of each mode
MODES = {10: 63, 8: 15}


def deck(header, netlist, directory):
    lines = core_deck.circuit("ragscale linearity, cell currents at every unary step and binary weight",
                              header, netlist)
    lines += [
        "",
        "* mode and step",
        "vmode mode_source 0 {vdd}",
        "rmode mode_source ext_on 1k",
        "vstep step 0 0",
    ]
    lines += core_deck.driver_sources()
    lines += core_deck.control_start(directory)
    lines += [
        f"dc vstep 0 {len(core_deck.sweep_labels(MODES[10])) - 1} 1",
        f"wrdata {directory}/steps10.txt i(vmeas_p)",
        "alter vmode dc=0",
        f"dc vstep 0 {len(core_deck.sweep_labels(MODES[8])) - 1} 1",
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
        currents = core_deck.point_currents(step, vectors["i(vmeas_p)"], unary_count, path)
        for name in linearity.expected_labels(mode):
            out.append(f"{mode} {name} {currents[name]:.9e}")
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
