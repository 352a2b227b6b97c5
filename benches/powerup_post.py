#!/usr/bin/env python3
"""Power-up bench figures."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import numpy as np  # noqa: E402
import waveform  # noqa: E402

PROBES = ["v(outp)", "v(outn)", "v(vdd)", "v(iref)", "v(xcore.vbp)", "v(xcore.vbc_core)"]
FULL_SCALE = 1023
NOMINAL_OUTP_V = FULL_SCALE * 250e-9 * 2800.0
SUPPLY_FRACTION = 0.9
TAIL_FRACTION = 0.1


def check_level(final, outn):
    # Only a wrong code, mode or output has to be caught here, so the window is
    # wide enough for the termination's spread over the corners. 8-bit full
    # scale would sit at a quarter of the nominal level.
    if not abs(final - NOMINAL_OUTP_V) <= 0.25 * NOMINAL_OUTP_V:
        raise waveform.WaveformError(
            f"outp ends at {final * 1e3:.3f} mV, not near 10-bit full scale "
            f"({NOMINAL_OUTP_V * 1e3:.1f} mV nominal)")
    lsb = final / FULL_SCALE
    if not abs(outn) <= 10 * lsb:
        raise waveform.WaveformError(f"outn ends at {outn / lsb:.2f} LSB, expected 0 at full-scale code")


def measure(time, vectors, vdd):
    end = float(time[-1])
    tail = (end - TAIL_FRACTION * (end - float(time[0])), end)
    outp = vectors["v(outp)"]

    # final level and the LSB that it carries
    final = waveform.settled_value(time, outp, *tail)
    outn = waveform.settled_value(time, vectors["v(outn)"], *tail)
    check_level(final, outn)
    lsb = final / FULL_SCALE
    tolerance = 0.5 * lsb

    # Refuse a run whose end is still moving, because its end would then not be
    # the final value that the settling is judged against.
    inside = (time >= tail[0]) & (time <= tail[1])
    movement = float(np.max(outp[inside]) - np.min(outp[inside]))
    if movement > 0.25 * tolerance:
        raise waveform.WaveformError(
            f"outp still moves by {movement * 1e6:.1f} uV ({movement / lsb:.3f} LSB) over the last "
            f"{TAIL_FRACTION:.0%} of the run, more than a quarter of the 0.5 LSB band, so the run "
            "is too short to give its final value")

    # time from 90 % of the supply into the band
    supply = waveform.crossing(time, vectors["v(vdd)"], SUPPLY_FRACTION * vdd, float(time[0]))
    powerup = waveform.settling_time(time, outp, supply, tolerance, final=final, t_end=end)
    settled = {probe: waveform.settled_value(time, vectors[probe], *tail)
               for probe in ("v(iref)", "v(xcore.vbp)", "v(xcore.vbc_core)")}
    return {"supply": supply, "final": final, "lsb": lsb, "movement": movement,
            "powerup": powerup, "settled": settled}


def analyse(path, vdd):
    time, vectors = waveform.read_wrdata(path, PROBES, single_scale=True)
    try:
        return measure(time, vectors, vdd)
    except waveform.WaveformError as error:
        raise waveform.WaveformError(f"{path}: {error}") from None


def main():
    try:
        directory = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"powerup_post: environment lacks SIGNOFF_DIR or SIGNOFF_VDD ({error})", file=sys.stderr)
        return 2
    path = directory / "powerup.txt"
    print(f"# reading {path}")
    try:
        result = analyse(path, vdd)
    except waveform.WaveformError as error:
        print(f"powerup_post: {error}", file=sys.stderr)
        return 1
    print(f"# vdd at 90 % after {result['supply'] * 1e6:.3f} us")
    print(f"# outp ends at {result['final'] * 1e3:.4f} mV, LSB {result['lsb'] * 1e6:.2f} uV, "
          f"moving {result['movement'] * 1e6:.2f} uV over the last {TAIL_FRACTION:.0%} of the run")
    for probe, value in result["settled"].items():
        print(f"# {probe} ends at {value * 1e3:.3f} mV")
    print(f"powerup_us = {result['powerup'] * 1e6:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
