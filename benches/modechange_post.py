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
PROBES = ["v(outp)", "v(outn)", "v(mode)", "v(replica)", "v(xdut.xcore.vbc_core)", "v(xdut.xcore.vbp)"]
RUNS = {"up": True, "down": False}


def analyse(path, rising, vdd):
    time, vectors = waveform.read_wrdata(path, PROBES, single_scale=True)
    lsb = LSB_A * float(np.mean(vectors["v(replica)"])) / REPLICA_A
    edge = waveform.crossing(time, vectors["v(mode)"], vdd / 2, 0.0, rising=rising)
    end = float(time[-1])
    outp = vectors["v(outp)"]
    final = waveform.settled_value(time, outp, end - 200e-9, end)
    recovery = waveform.settling_time(time, outp, edge, 0.5 * lsb, final=final, t_end=end)
    core = vectors["v(xdut.xcore.vbc_core)"]
    start = waveform.settled_value(time, core, edge - 100e-9, edge - 5e-9)
    step = waveform.excursion(time, core, edge, end, start)
    lowest = float(np.min(outp[(time >= edge) & (time <= edge + 1e-6)]))
    return recovery, step, (final - lowest) / lsb


def main():
    try:
        directory = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"modechange_post: environment lacks SIGNOFF_DIR or SIGNOFF_VDD ({error})", file=sys.stderr)
        return 2
    worst_recovery = worst_step = 0.0
    try:
        for name, rising in RUNS.items():
            recovery, step, dip = analyse(directory / f"modechange_{name}.txt", rising, vdd)
            print(f"recovery_{name}_us = {recovery * 1e6:.4f}")
            print(f"vbc_core_{name}_mv = {step * 1e3:.4f}")
            print(f"outp_dip_{name}_lsb = {dip:.4f}")
            worst_recovery = max(worst_recovery, recovery)
            worst_step = max(worst_step, step)
    except waveform.WaveformError as error:
        print(f"modechange_post: {error}", file=sys.stderr)
        return 1
    print(f"recovery_us = {worst_recovery * 1e6:.4f}")
    print(f"vbc_core_step_mv = {worst_step * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
