#!/usr/bin/env python3
# ragscale linearity from measured currents

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

UNARY_CELLS = {10: 63, 8: 15}
CODES = {10: 1024, 8: 256}
BINARY_BITS = 4

_NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
_NON_FINITE = re.compile(r"[+-]?(nan|inf|infinity)", re.IGNORECASE)


class LinearityError(ValueError):
    pass


def expected_labels(mode):
    labels = ["zero"]
    labels += [f"u{n}" for n in range(1, UNARY_CELLS[mode] + 1)]
    labels += [f"b{j}" for j in range(BINARY_BITS)]
    return labels


def parse_current(text, where):
    if _NON_FINITE.fullmatch(text):
        raise LinearityError(f"{where}: current {text!r} is not finite")
    if not _NUMBER.fullmatch(text):
        raise LinearityError(f"{where}: current {text!r} is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise LinearityError(f"{where}: current {text!r} is not finite")
    return value


def read_currents(path):
    """Return {mode: {label: current}} for every mode in the file."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise LinearityError(f"{path}: cannot read ({error.strerror})") from None

    records = {}
    first_line = {}
    for number, line in enumerate(text.splitlines(), start=1):
        where = f"{path}:{number}"
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        if len(fields) != 3:
            raise LinearityError(
                f"{where}: expected MODE LABEL CURRENT, found {len(fields)} fields")
        mode_text, label, current_text = fields

        # Check mode and label
        if mode_text not in ("10", "8"):
            raise LinearityError(f"{where}: mode {mode_text!r} is neither 10 nor 8")
        mode = int(mode_text)
        if label not in expected_labels(mode):
            raise LinearityError(f"{where}: unknown label {label!r} for mode {mode}")
        if (mode, label) in first_line:
            raise LinearityError(
                f"{where}: duplicate label {label} for mode {mode}"
                f" (first on line {first_line[mode, label]})")
        first_line[mode, label] = number

        records.setdefault(mode, {})[label] = parse_current(current_text, where)

    if not records:
        raise LinearityError(f"{path}: no records")

    # Require complete modes
    for mode, currents in records.items():
        missing = [label for label in expected_labels(mode) if label not in currents]
        if missing:
            shown = ", ".join(missing[:8]) + (" ..." if len(missing) > 8 else "")
            raise LinearityError(f"{path}: mode {mode} lacks label(s) {shown}")
    return records


def cell_currents(currents, mode):
    """Return (zero, unary steps, binary steps) for one mode."""
    zero = currents["zero"]
    levels = [zero] + [currents[f"u{n}"] for n in range(1, UNARY_CELLS[mode] + 1)]
    unary = np.diff(np.array(levels, dtype=float))
    binary = np.array([currents[f"b{j}"] - zero for j in range(BINARY_BITS)])
    return zero, unary, binary


def transfer_curve(zero, unary, binary, mode):
    """Return the output current for every code of the mode."""
    unary = np.asarray(unary, dtype=float)
    binary = np.asarray(binary, dtype=float)
    if unary.shape != (UNARY_CELLS[mode],) or binary.shape != (BINARY_BITS,):
        raise ValueError(f"mode {mode} needs {UNARY_CELLS[mode]} unary cells and "
                         f"{BINARY_BITS} binary weights")

    codes = np.arange(CODES[mode])
    unary_sum = np.concatenate(([0.0], np.cumsum(unary)))
    binary_sum = np.zeros(CODES[mode])
    for bit in range(BINARY_BITS):
        binary_sum += np.where((codes >> bit) & 1, binary[bit], 0.0)
    return zero + unary_sum[codes >> 4] + binary_sum


def endpoint_linearity(curve):
    """Return (lsb, inl, dnl) by endpoint fit; dnl[0] is nan."""
    curve = np.asarray(curve, dtype=float)
    lsb = (curve[-1] - curve[0]) / (len(curve) - 1)
    if lsb == 0.0 or not math.isfinite(lsb):
        raise LinearityError("full-scale current equals zero-code current")
    codes = np.arange(len(curve))
    inl = (curve - curve[0]) / lsb - codes
    dnl = np.concatenate(([np.nan], np.diff(curve) / lsb - 1.0))
    return lsb, inl, dnl


def worst(values):
    """Return the largest magnitude and its code, ignoring nan."""
    magnitude = np.abs(np.asarray(values, dtype=float))

    # Round before picking so that the first of equal codes wins, not rounding noise
    code = int(np.nanargmax(np.round(magnitude, 9)))
    return float(magnitude[code]), code


def analyse(currents, mode):
    zero, unary, binary = cell_currents(currents, mode)
    curve = transfer_curve(zero, unary, binary, mode)
    lsb, inl, dnl = endpoint_linearity(curve)
    inl_worst, inl_code = worst(inl)
    dnl_worst, dnl_code = worst(dnl)
    return {
        "lsb": lsb, "inl": inl, "dnl": dnl, "curve": curve,
        "inl_worst": inl_worst, "inl_code": inl_code,
        "dnl_worst": dnl_worst, "dnl_code": dnl_code,
    }


def write_curve(path, results):
    with open(path, "w") as stream:
        stream.write("mode,code,inl_lsb,dnl_lsb\n")
        for mode, result in results.items():
            for code, (inl, dnl) in enumerate(zip(result["inl"], result["dnl"])):
                dnl_text = "" if code == 0 else f"{dnl:.6f}"
                stream.write(f"{mode},{code},{inl:.6f},{dnl_text}\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="DNL and INL from measured currents")
    parser.add_argument("file", help="MODE LABEL CURRENT records from the bench")
    parser.add_argument("--curve", metavar="OUT.csv", help="write INL and DNL for every code")
    args = parser.parse_args(argv)

    try:
        records = read_currents(args.file)
        results = {}
        for mode in (10, 8):
            if mode in records:
                try:
                    results[mode] = analyse(records[mode], mode)
                except LinearityError as error:
                    raise LinearityError(f"{args.file}: mode {mode}: {error}") from None
    except LinearityError as error:
        print(f"linearity: error: {error}", file=sys.stderr)
        return 1

    # Report each mode
    print(f"# file {args.file}")
    for mode, result in results.items():
        zero = records[mode]["zero"]
        full_scale = result["curve"][-1]
        print(f"# mode {mode}: zero {zero * 1e9:.3f} nA, full scale {full_scale * 1e6:.4f} uA")
        print(f"# mode {mode}: worst INL at code {result['inl_code']}, "
              f"worst DNL at code {result['dnl_code']}")
        print(f"inl{mode}_lsb = {result['inl_worst']:.4f}")
        print(f"dnl{mode}_lsb = {result['dnl_worst']:.4f}")
        print(f"lsb{mode}_na = {result['lsb'] * 1e9:.4f}")
        print(f"ifs{mode}_ua = {full_scale * 1e6:.4f}")

    if args.curve:
        write_curve(args.curve, results)
        print(f"# curve written to {args.curve}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
