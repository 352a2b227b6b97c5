#!/usr/bin/env python3
"""Datasheet plot test run."""

# This script writes tests/cases/datasheet_run, a small sign-off run tree with
# two linearity samples at tt and the full-scale and compliance logs of three
# corners. The linearity curves come from tools/linearity.py, as in the bench.
# Run it from anywhere to write the tree again, or give a folder to write it there.

import math
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import linearity  # noqa: E402

RUN = HERE / "datasheet_run"
LSB = 250e-9
ZERO = 0.1e-9
CORNERS = {"tt": (255.74, 63.755, 0.063), "ss_1v70_0C": (255.69, 63.745, 0.053),
           "ff_1v90_70C": (255.77, 63.761, 0.070)}


def records(sample):
    # Cell sizes follow a smooth, sample-dependent bow so that the INL curves differ.
    lines = []
    for mode, unary_count in linearity.UNARY_CELLS.items():
        lines.append(f"{mode} zero {ZERO:.9e}")
        level = ZERO
        for number in range(1, unary_count + 1):
            size = 16.0 * (1.0 + 0.004 * sample * math.sin(2 * math.pi * number / unary_count))
            level += size * LSB
            lines.append(f"{mode} u{number} {level:.9e}")
        for bit in range(4):
            lines.append(f"{mode} b{bit} {ZERO + (2 ** bit) * (1.0 - 0.01 * sample) * LSB:.9e}")
    return "# mode label outp current (A)\n" + "\n".join(lines) + "\n"


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    print(f"datasheet_cases: wrote {path}")


def write_tree(run):
    for sample in (1, 2):
        folder = run / "spec" / "linearity" / f"tt_sample_{sample}"
        write(folder / "cells.txt", records(sample))
        status = linearity.main([str(folder / "cells.txt"), "--curve", str(folder / "curve.csv")])
        if status != 0:
            return status
    for corner, (full10, full8, shift) in CORNERS.items():
        write(run / "spec" / "fullscale" / corner / "run.log",
              "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
              f"ifs10_ua = {full10}\nvout10_v = 0.716009\n"
              "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
              f"ifs8_ua = {full8}\noutn8_na = 0.120614\n")
        write(run / "spec" / "compliance" / corner / "run.log",
              "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
              f"fs_shift_lsb = {shift}\nrout_mohm = 38.2453\n")
    return 0


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    return write_tree(Path(arguments[0]) if arguments else RUN)


if __name__ == "__main__":
    sys.exit(main())
