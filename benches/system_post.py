#!/usr/bin/env python3
"""System bench figures."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import waveform  # noqa: E402

# Codes of each run, one a clock. Code k is loaded at 100 ns + k * 200 ns and
# read over the 35 ns before the next edge.
CODES = {10: [0, 149, 298, 447, 579, 732, 870, 1023],
         8: [0, 149, 42, 179, 76, 214, 105, 255]}
FULL_SCALE = {10: 1023, 8: 255}
VECTORS = ["v(outp)", "v(outn)", "i(vdd)", "v(clk)"]
POWER_WINDOW = (100e-9, 1700e-9)


def window(index):
    end = 100e-9 + (index + 1) * 200e-9
    return end - 40e-9, end - 5e-9


def analyse(path, mode, vdd):
    time, vectors = waveform.read_wrdata(path, VECTORS, single_scale=True)
    codes = CODES[mode]
    outp = [waveform.settled_value(time, vectors["v(outp)"], *window(k)) for k in range(len(codes))]
    outn = [waveform.settled_value(time, vectors["v(outn)"], *window(k)) for k in range(len(codes))]
    error_p, code_p = waveform.endpoint_error(codes, outp)
    complement = [FULL_SCALE[mode] - code for code in codes]
    error_n, code_n = waveform.endpoint_error(complement, outn)
    supply = waveform.settled_value(time, vectors["i(vdd)"], *POWER_WINDOW)
    return {
        "outp": outp, "outn": outn,
        "error_p": error_p, "code_p": code_p,
        "error_n": error_n, "code_n": FULL_SCALE[mode] - code_n,
        "power_mw": -supply * vdd * 1e3,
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
            results[mode] = analyse(directory / f"system{mode}.txt", mode, vdd)
    except waveform.WaveformError as error:
        print(f"system_post: {error}", file=sys.stderr)
        return 1

    # report each mode, then the worst
    worst = 0.0
    for mode, result in results.items():
        settled = ", ".join(f"{code}: {value * 1e3:.2f} mV" for code, value in zip(CODES[mode], result["outp"]))
        print(f"# mode {mode} outp settled: {settled}")
        print(f"# mode {mode} worst outp error at code {result['code_p']}, outn at code {result['code_n']}")
        print(f"error{mode}_outp_lsb = {result['error_p']:.4f}")
        print(f"error{mode}_outn_lsb = {result['error_n']:.4f}")
        print(f"power{mode}_mw = {result['power_mw']:.4f}")
        worst = max(worst, result["error_p"], result["error_n"])
    print(f"error_lsb = {worst:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
