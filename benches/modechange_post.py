#!/usr/bin/env python3
"""Mode-change bench figures."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import numpy as np  # noqa: E402
import waveform  # noqa: E402

LSB_A = 250e-9
REPLICA_A = 100e-6
PROBES = ["v(outp)", "v(outn)", "v(mode)", "v(replica)", "v(xdut.xcore.vbc_core)", "v(xdut.xcore.vbp)",
          "v(iref)"]
RUNS = {"up": True, "down": False}

# Ideal output levels in LSB before the mode change and at the end of each run.
# 8-bit mode reads code[7:0], so the pins at 1023 give 255 there, and outn
# carries 255 - code in 8-bit mode and 1023 - code in 10-bit mode.
LEVELS = {
    "up": {"before": {"v(outp)": 255, "v(outn)": 0}, "final": {"v(outp)": 1023, "v(outn)": 0}},
    "down": {"before": {"v(outp)": 255, "v(outn)": 768}, "final": {"v(outp)": 255, "v(outn)": 0}},
}

MOMENTS = {"before": "before the mode change", "final": "at the end of the run"}

# Recovery is judged against the ideal level, code x 250 nA x the replica's
# termination. A run whose outp still drifts by more than a fifth of that band
# over its last microsecond has not shown where it ends, so it gives no figure.
TOLERANCE_LSB = 0.5
END_SPAN_S = 1e-6
END_WINDOW_S = 200e-9
END_DRIFT_LSB = 0.1


def level_limit(expected, lsb):
    # Accept a level within 10 LSB or 25 % of its ideal value, whichever is
    # larger. The levels are hundreds of LSB apart, so this coarse check only
    # has to catch a wrong code, mode or output. The floor leaves room for the
    # leakage of the powered-down cells on outn at the fast corner. The
    # recovery of outp is judged against its ideal level in measure().
    return max(10 * lsb, 0.25 * abs(expected))


def analyse(path, name, vdd):
    """Return the figures of one run, or the output levels that are wrong."""
    time, vectors = waveform.read_wrdata(path, PROBES, single_scale=True)
    try:
        return measure(time, vectors, name, vdd)
    except waveform.WaveformError as error:
        raise waveform.WaveformError(f"{path}: {error}") from None


def measure(time, vectors, name, vdd):
    lsb = LSB_A * waveform.replica_resistance(vectors["v(replica)"], REPLICA_A)
    edge = waveform.crossing(time, vectors["v(mode)"], vdd / 2, 0.0, rising=RUNS[name])
    end = float(time[-1])
    windows = {"before": (edge - 100e-9, edge - 5e-9), "final": (end - 200e-9, end)}

    # check the output levels on both sides of the mode change
    wrong = []
    for when, levels in LEVELS[name].items():
        for probe, code in levels.items():
            expected = code * lsb
            measured = waveform.settled_value(time, vectors[probe], *windows[when])
            if not abs(measured - expected) <= level_limit(expected, lsb):
                wrong.append((when, probe, code, measured / lsb))
    if wrong:
        return {"wrong": wrong}

    # refuse an output that still moves at the end of the run
    outp = vectors["v(outp)"]
    final = waveform.settled_value(time, outp, *windows["final"])
    earlier = waveform.settled_value(time, outp, end - END_SPAN_S - END_WINDOW_S, end - END_SPAN_S)
    drift = (final - earlier) / lsb
    if abs(drift) > END_DRIFT_LSB:
        raise waveform.WaveformError(
            f"outp still moves at the end of the run: {drift:+.3f} LSB over its last "
            f"{END_SPAN_S * 1e6:.1f} us, more than {END_DRIFT_LSB} LSB")

    # recovery to the ideal level, peak excursion, vbc_core and iref steps, outp dip
    ideal = LEVELS[name]["final"]["v(outp)"] * lsb
    recovery = waveform.settling_time(time, outp, edge, TOLERANCE_LSB * lsb, final=ideal, t_end=end)
    after = (time >= edge) & (time <= end)
    peak = float(np.max(outp[after])) / lsb
    overshoot = float(np.max(outp[after]) - ideal) / lsb
    steps = {}
    for probe in ("v(xdut.xcore.vbc_core)", "v(iref)"):
        start = waveform.settled_value(time, vectors[probe], *windows["before"])
        steps[probe] = waveform.excursion(time, vectors[probe], edge, end, start)
    lowest = float(np.min(outp[(time >= edge) & (time <= edge + 1e-6)]))
    return {"wrong": [], "recovery": recovery, "step": steps["v(xdut.xcore.vbc_core)"],
            "iref_step": steps["v(iref)"], "dip": (final - lowest) / lsb, "peak": peak, "overshoot": overshoot,
            "end_error": (final - ideal) / lsb, "end_drift": drift}


def main():
    try:
        directory = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"modechange_post: environment lacks SIGNOFF_DIR or SIGNOFF_VDD ({error})", file=sys.stderr)
        return 2
    worst_recovery = worst_step = worst_iref = worst_peak = 0.0
    failed = False
    try:
        for name in RUNS:
            path = directory / f"modechange_{name}.txt"
            print(f"# reading {path}")
            result = analyse(path, name, vdd)
            for when, probe, code, measured in result["wrong"]:
                print(f"# {name}: {probe} {MOMENTS[when]} is {measured:.2f} LSB, expected {code} LSB")
                failed = True
            if result["wrong"]:
                continue
            print(f"recovery_{name}_us = {result['recovery'] * 1e6:.4f}")
            print(f"vbc_core_{name}_mv = {result['step'] * 1e3:.4f}")
            print(f"iref_{name}_mv = {result['iref_step'] * 1e3:.5f}")
            print(f"outp_dip_{name}_lsb = {result['dip']:.4f}")
            print(f"peak_{name}_lsb = {result['peak']:.2f}")
            print(f"overshoot_{name}_lsb = {result['overshoot']:+.2f}")
            print(f"end_error_{name}_lsb = {result['end_error']:+.4f}")
            print(f"end_drift_{name}_lsb = {result['end_drift']:+.4f}")
            worst_recovery = max(worst_recovery, result["recovery"])
            worst_step = max(worst_step, result["step"])
            worst_iref = max(worst_iref, result["iref_step"])
            worst_peak = max(worst_peak, result["peak"])
    except waveform.WaveformError as error:
        print(f"modechange_post: {error}", file=sys.stderr)
        return 1
    if failed:
        print("modechange_post: an output level is wrong, so no recovery is given", file=sys.stderr)
        return 1
    print(f"recovery_us = {worst_recovery * 1e6:.4f}")
    print(f"vbc_core_step_mv = {worst_step * 1e3:.4f}")
    print(f"iref_step_mv = {worst_iref * 1e3:.5f}")
    print(f"peak_lsb = {worst_peak:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
