#!/usr/bin/env python3
"""Bias pole figures."""

import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import numpy as np  # noqa: E402
import waveform  # noqa: E402

NODES = {"iref": "vm(iref)", "vbp": "vm(xcore.vbp)"}


def first_pole(frequency, magnitude):
    """Return (low-frequency impedance, -3 dB frequency) of an impedance sweep."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    if frequency.size < 3 or not np.all(np.diff(frequency) > 0):
        raise waveform.WaveformError("the sweep needs at least three rising frequencies")
    if not np.all(np.isfinite(magnitude)) or not np.all(magnitude > 0):
        raise waveform.WaveformError("the impedance holds a zero or non-finite point")
    low = float(magnitude[0])
    level = low / math.sqrt(2.0)
    below = np.flatnonzero(magnitude <= level)
    if below.size == 0:
        raise waveform.WaveformError(f"the impedance never falls 3 dB below {low:.6g} Ohm in the sweep")
    index = int(below[0])
    if index == 0:
        raise waveform.WaveformError("the impedance is already 3 dB down at the first frequency")

    # interpolate on logarithmic axes
    f0, f1 = math.log(frequency[index - 1]), math.log(frequency[index])
    m0, m1 = math.log(magnitude[index - 1]), math.log(magnitude[index])
    corner = math.exp(f0 + (math.log(level) - m0) * (f1 - f0) / (m1 - m0))
    return low, corner


def main():
    try:
        directory = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as error:
        print(f"bias_poles_post: environment lacks {error}", file=sys.stderr)
        return 2
    for name, vector in NODES.items():
        path = directory / f"bias_poles_{name}.txt"
        try:
            frequency, vectors = waveform.read_wrdata(path, [vector], single_scale=True)
            low, corner = first_pole(frequency, vectors[vector])
        except waveform.WaveformError as error:
            print(f"bias_poles_post: {path}: {error}", file=sys.stderr)
            return 1
        print(f"{name}_kohm = {low / 1e3:.3f}")
        print(f"{name}_pole_khz = {corner / 1e3:.4f}")
        print(f"{name}_tau_ns = {1e9 / (2 * math.pi * corner):.2f}")
        print(f"{name}_pf = {1e12 / (2 * math.pi * corner * low):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
