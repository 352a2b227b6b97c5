#!/usr/bin/env python3
"""vbp hold figures."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import waveform  # noqa: E402

VECTORS = ["v(xcore.vbp)", "v(outp)"]
TIMES_US = (0.2, 1.0, 1.7, 5.0, 20.0, 50.0, 100.0, 200.0)
WINDOW_S = 100e-9


def drifts(path, times_us):
    """Return vbp at its operating point, and at each time minus that, in uV."""
    time, vectors = waveform.read_wrdata(path, VECTORS, single_scale=True)
    vbp = vectors["v(xcore.vbp)"]
    reference = float(vbp[0])
    result = {}
    try:
        for at in times_us:
            at_s = at * 1e-6
            if at_s > time[-1] + 1e-12:
                raise waveform.WaveformError(f"the run ends at {time[-1] * 1e6:.3f} us, before {at} us")
            start = max(float(time[0]), at_s - WINDOW_S)
            result[at] = (waveform.settled_value(time, vbp, start, at_s) - reference) * 1e6
    except waveform.WaveformError as error:
        raise waveform.WaveformError(f"{path}: {error}") from None
    return reference, result


def main():
    try:
        directory = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as error:
        print(f"vbp_hold_post: environment lacks {error}", file=sys.stderr)
        return 2
    try:
        loose, loose_drifts = drifts(directory / "vbp_hold_loose.txt", TIMES_US)
        tight, tight_drifts = drifts(directory / "vbp_hold_tight.txt", (0.2, 1.0, 1.7, 5.0, 20.0))
        print(f"op_difference_uv = {(loose - tight) * 1e6:.4f}")
        for at, drift in loose_drifts.items():
            print(f"loose_drift_{at:g}us_uv = {drift:.4f}")
        for at, drift in tight_drifts.items():
            print(f"tight_drift_{at:g}us_uv = {drift:.4f}")
    except waveform.WaveformError as error:
        print(f"vbp_hold_post: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
