#!/usr/bin/env python3
"""Settling bench figures."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import numpy as np  # noqa: E402
import waveform  # noqa: E402

LSB_A = 250e-9
REPLICA_A = 100e-6
PERIOD = 200e-9
FIRST_EDGE = 100e-9
PROBES = ["v(outp)", "v(outn)", "v(clk)", "v(replica)", "v(xdut.xcore.src_0)", "v(xdut.xcore.src_7)",
          "v(xdut.xcore.src_31)", "v(xdut.xcore.src_62)", "v(xdut.xcore.src_b8)"]

# Transitions of each run: clock index that loads the new code, the codes, and
# the unary cell that switches.
TRANSITIONS = {
    10: [(1, 15, 16, 0), (2, 16, 15, 0), (4, 511, 512, 31), (5, 512, 511, 31),
         (7, 1007, 1008, 62), (8, 1008, 1007, 62)],
    8: [(1, 127, 128, 7), (2, 128, 127, 7)],
}


def step_limit(expected, lsb):
    # Accept a step within 0.4 LSB or 25 % of the expected step, whichever is
    # larger. Every carry here is a 1-LSB step, and half the gain lands exactly
    # on a 0.5 LSB limit, so the floor sits below it.
    return max(0.4 * lsb, 0.25 * abs(expected))


def analyse(path, mode, vdd):
    """Return the termination, the timed transitions and the wrong steps of one run."""
    time, vectors = waveform.read_wrdata(path, PROBES, single_scale=True)
    try:
        return measure(time, vectors, mode, vdd)
    except waveform.WaveformError as error:
        raise waveform.WaveformError(f"{path}: {error}") from None


def measure(time, vectors, mode, vdd):
    resistance = waveform.replica_resistance(vectors["v(replica)"], REPLICA_A)
    lsb = LSB_A * resistance
    tolerance = 0.5 * lsb
    found = []
    wrong = []
    for index, start, end, cell in TRANSITIONS[mode]:
        nominal = FIRST_EDGE + index * PERIOD
        edge = waveform.crossing(time, vectors["v(clk)"], vdd / 2, nominal - 5e-9)
        before_window = (edge - 45e-9, edge - 5e-9)
        final_window = (edge + PERIOD - 45e-9, edge + PERIOD - 5e-9)
        limit = edge + PERIOD - 5e-9

        # check that both outputs made the step of the code change
        valid = True
        for name, sign in (("v(outp)", 1), ("v(outn)", -1)):
            trace = vectors[name]
            expected = sign * (end - start) * lsb
            measured = (waveform.settled_value(time, trace, *final_window)
                        - waveform.settled_value(time, trace, *before_window))
            if not abs(measured - expected) <= step_limit(expected, lsb):
                wrong.append((start, end, name, expected / lsb, measured / lsb))
                valid = False
        if not valid:
            continue

        # settling of both outputs
        worst = 0.0
        for name in ("v(outp)", "v(outn)"):
            trace = vectors[name]
            final = waveform.settled_value(time, trace, *final_window)
            try:
                settle = waveform.settling_time(time, trace, edge, tolerance, final=final, t_end=limit)
            except waveform.WaveformError:
                print(f"# mode {mode} {start} to {end}: {name} not settled within {limit - edge:.3g} s")
                settle = limit - edge
            worst = max(worst, settle)

        # cascode node of the switching cell
        source = vectors[f"v(xdut.xcore.src_{cell})"]
        before = waveform.settled_value(time, source, *before_window)
        after = waveform.settled_value(time, source, *final_window)
        # Only a rise above both settled levels means that both switches were off.
        reference = max(before, after)
        peak = reference + waveform.excursion(time, np.maximum(source, reference), edge, edge + 40e-9, reference)
        excursion = peak - reference
        found.append((worst, excursion, start, end))
    return resistance, found, wrong


def main():
    try:
        directory = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"settling_post: environment lacks SIGNOFF_DIR or SIGNOFF_VDD ({error})", file=sys.stderr)
        return 2
    worst_settle = (0.0, None)
    worst_excursion = (0.0, None)
    failed = False
    try:
        for mode in (10, 8):
            path = directory / f"settling{mode}.txt"
            print(f"# reading {path}")
            resistance, found, wrong = analyse(path, mode, vdd)
            print(f"# mode {mode}: termination {resistance:.1f} Ohm")
            for start, end, name, expected, measured in wrong:
                print(f"# mode {mode} {start} to {end}: {name} stepped {measured:+.3f} LSB, "
                      f"expected {expected:+.3f} LSB")
                failed = True
            for settle, excursion, start, end in found:
                print(f"# mode {mode} {start} to {end}: settled in {settle * 1e9:.2f} ns, "
                      f"cascode node up {excursion * 1e3:.2f} mV")
                if settle >= worst_settle[0]:
                    worst_settle = (settle, f"{mode}-bit {start} to {end}")
                if excursion >= worst_excursion[0]:
                    worst_excursion = (excursion, f"{mode}-bit {start} to {end}")
    except waveform.WaveformError as error:
        print(f"settling_post: {error}", file=sys.stderr)
        return 1
    if failed:
        print("settling_post: an output did not make the step of its code change, "
              "so no settling time is given", file=sys.stderr)
        return 1
    print(f"# worst settling at {worst_settle[1]}, worst cascode excursion at {worst_excursion[1]}")
    print(f"settle_ns = {worst_settle[0] * 1e9:.3f}")
    print(f"cascode_excursion_mv = {worst_excursion[0] * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
