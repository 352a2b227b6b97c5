#!/usr/bin/env python3
"""System bench figures."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import numpy as np  # noqa: E402
import waveform  # noqa: E402

LSB_A = 250e-9
REPLICA_A = 100e-6

# Codes of each run, one a clock. Code k is loaded at 100 ns + k * 200 ns and
# read over the 35 ns before the next edge.
CODES = {10: [0, 149, 298, 447, 579, 732, 870, 1023],
         8: [0, 149, 42, 179, 76, 214, 105, 255]}
FULL_SCALE = {10: 1023, 8: 255}
VECTORS = ["v(outp)", "v(outn)", "i(vdd)", "v(clk)", "v(replica)", "v(xdut.xcore.vbp)"]
POWER_WINDOW = (100e-9, 1700e-9)

# vbp must not be moving away from its operating point at the end of the run,
# or its drift there is not where it ends. Each code step kicks vbp, which
# decays back within the code, so only a move away counts: the last code's
# window is compared with the 35 ns that end 100 ns earlier, and a fifth of the
# vbp_drift row is allowed between their distances from the operating point.
END_SHIFT_S = 100e-9
END_MOVE_UV = 5.0


def window(index):
    end = 100e-9 + (index + 1) * 200e-9
    return end - 40e-9, end - 5e-9


def worst(errors, codes):
    index = int(np.argmax(np.abs(errors)))
    return float(errors[index]), codes[index]


def analyse(path, mode, vdd):
    time, vectors = waveform.read_wrdata(path, VECTORS, single_scale=True)
    try:
        # take the LSB in volts from the replica
        resistance = waveform.replica_resistance(vectors["v(replica)"], REPLICA_A)
        lsb = LSB_A * resistance

        # judge each settled code against its ideal level
        codes = CODES[mode]
        outp = np.array([waveform.settled_value(time, vectors["v(outp)"], *window(k)) for k in range(len(codes))])
        outn = np.array([waveform.settled_value(time, vectors["v(outn)"], *window(k)) for k in range(len(codes))])
        ideal_p = np.array(codes) * lsb
        ideal_n = (FULL_SCALE[mode] - np.array(codes)) * lsb
        error_p, code_p = worst((outp - ideal_p) / lsb, codes)
        error_n, code_n = worst((outn - ideal_n) / lsb, codes)
        supply = waveform.settled_value(time, vectors["i(vdd)"], *POWER_WINDOW)

        # take vbp at the end of each code against the operating point
        vbp = vectors["v(xdut.xcore.vbp)"]
        drift = np.array([waveform.settled_value(time, vbp, *window(k)) - vbp[0] for k in range(len(codes))])
        drift_uv, drift_code = worst(drift * 1e6, codes)
        last_start, last_end = window(len(codes) - 1)
        last = waveform.settled_value(time, vbp, last_start, last_end) - vbp[0]
        earlier = waveform.settled_value(time, vbp, last_start - END_SHIFT_S, last_end - END_SHIFT_S) - vbp[0]
        moving = (abs(last) - abs(earlier)) * 1e6
        if moving > END_MOVE_UV:
            raise waveform.WaveformError(
                f"vbp still moves away from its operating point at the end of the run: {moving:+.2f} uV "
                f"over the last {END_SHIFT_S * 1e9:.0f} ns, more than {END_MOVE_UV} uV")
    except waveform.WaveformError as error:
        raise waveform.WaveformError(f"{path}: {error}") from None
    return {
        "resistance": resistance, "lsb": lsb,
        "outp": outp, "outn": outn,
        "error_p": error_p, "code_p": code_p,
        "error_n": error_n, "code_n": code_n,
        "power_mw": -supply * vdd * 1e3,
        "vbp_op": float(vbp[0]), "drift_uv": drift * 1e6,
        "drift_worst_uv": drift_uv, "drift_code": drift_code, "end_move_uv": moving,
    }


def main():
    try:
        directory = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"system_post: environment lacks SIGNOFF_DIR or SIGNOFF_VDD ({error})", file=sys.stderr)
        return 2
    results = {}
    try:
        for mode in (10, 8):
            path = directory / f"system{mode}.txt"
            print(f"# reading {path}")
            results[mode] = analyse(path, mode, vdd)
    except waveform.WaveformError as error:
        print(f"system_post: {error}", file=sys.stderr)
        return 1

    # report each mode, then the worst of all
    largest = 0.0
    drift_largest = 0.0
    for mode, result in results.items():
        print(f"# mode {mode}: termination {result['resistance']:.1f} Ohm, LSB {result['lsb'] * 1e3:.4f} mV")
        for name, values in (("outp", result["outp"]), ("outn", result["outn"])):
            settled = ", ".join(f"{code}: {value * 1e3:.2f} mV" for code, value in zip(CODES[mode], values))
            print(f"# mode {mode} {name} settled: {settled}")
        print(f"# mode {mode} worst outp error at code {result['code_p']}")
        print(f"error{mode}_outp_lsb = {result['error_p']:.4f}")
        print(f"# mode {mode} worst outn error at code {result['code_n']}")
        print(f"error{mode}_outn_lsb = {result['error_n']:.4f}")
        print(f"power{mode}_mw = {result['power_mw']:.4f}")
        drifts = ", ".join(f"{code}: {value:.2f} uV" for code, value in zip(CODES[mode], result["drift_uv"]))
        print(f"# mode {mode} vbp {result['vbp_op'] * 1e3:.3f} mV at the operating point, drift at the end of each code: {drifts}")
        print(f"# mode {mode} largest vbp drift at code {result['drift_code']}")
        print(f"vbp_drift{mode}_uv = {result['drift_worst_uv']:.3f}")
        print(f"vbp_end_move{mode}_uv = {result['end_move_uv']:+.3f}")
        largest = max(largest, abs(result["error_p"]), abs(result["error_n"]))
        drift_largest = max(drift_largest, abs(result["drift_worst_uv"]))
    print(f"error_lsb = {largest:.4f}")
    print(f"vbp_drift_uv = {drift_largest:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
