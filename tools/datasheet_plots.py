#!/usr/bin/env python3
"""Datasheet plots from a sign-off run."""

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))

import modechange_post  # noqa: E402
import plots  # noqa: E402
import settling_post  # noqa: E402
import waveform  # noqa: E402

LIMITS = ROOT / "signoff" / "ragscale.limits.toml"
EXTRACTED = plots.EXTRACTED
CURVE_HEADER = "mode,code,inl_lsb,dnl_lsb"
CODES = {10: 1024, 8: 256}
FIGURE_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")


class PlotError(ValueError):
    pass


def read_text(path):
    try:
        return path.read_text()
    except OSError as error:
        raise PlotError(f"{path}: cannot read ({error.strerror})") from None


# Limits and corners

def read_limits(path=LIMITS):
    try:
        with open(path, "rb") as stream:
            table = tomllib.load(stream)
    except OSError as error:
        raise PlotError(f"{path}: cannot read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise PlotError(f"{path}: {error}") from None
    return table


def limit_of(table, figure):
    """Return (min, max) of the binding row on figure, either of them None."""
    rows = [row for row in table.get("spec", []) if row.get("figure") == figure and not row.get("stretch")]
    if len(rows) != 1:
        raise PlotError(f"{LIMITS}: {len(rows)} binding rows on {figure}, expected 1")
    return rows[0].get("min"), rows[0].get("max")


def corner_names(table):
    names = [corner["name"] for corner in table.get("corner", [])]
    if not names:
        raise PlotError(f"{LIMITS}: no [[corner]] entries")
    return names


def run_vdd(directory):
    """Return the supply of a run from the .param vdd line of its deck."""
    path = directory / "run.sp"
    text = read_text(path)
    match = re.search(r"^\.param vdd=(\S+)\s*$", text, re.MULTILINE)
    if not match:
        raise PlotError(f"{path}: no .param vdd line")
    number = text.count("\n", 0, match.start()) + 1
    try:
        vdd = float(match.group(1))
    except ValueError:
        raise PlotError(f"{path}:{number}: vdd {match.group(1)!r} is not a number") from None
    if not 0 < vdd < 5:
        raise PlotError(f"{path}:{number}: vdd {vdd} V is out of range")
    return vdd


# Linearity

def read_curve(path):
    """Return {mode: (inl, dnl)} arrays indexed by code from a linearity curve.csv."""
    lines = read_text(path).splitlines()
    if not lines or lines[0].strip() != CURVE_HEADER:
        raise PlotError(f"{path}:1: header is not {CURVE_HEADER}")
    found = {mode: ([], []) for mode in CODES}
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        where = f"{path}:{number}"
        fields = line.split(",")
        if len(fields) != 4:
            raise PlotError(f"{where}: expected 4 fields, found {len(fields)}")
        try:
            mode, code = int(fields[0]), int(fields[1])
            inl = float(fields[2])
            dnl = float(fields[3]) if fields[3].strip() else math.nan
        except ValueError:
            raise PlotError(f"{where}: {line.strip()!r} is not mode, code, INL and DNL") from None
        if mode not in found:
            raise PlotError(f"{where}: mode {mode} is neither 10 nor 8")
        inl_values, dnl_values = found[mode]
        if code != len(inl_values):
            raise PlotError(f"{where}: code {code} out of order, expected {len(inl_values)}")
        if not math.isfinite(inl) or (code > 0 and not math.isfinite(dnl)):
            raise PlotError(f"{where}: INL or DNL is missing or not finite")
        inl_values.append(inl)
        dnl_values.append(dnl)
    for mode, count in CODES.items():
        if len(found[mode][0]) != count:
            raise PlotError(f"{path}: mode {mode} has {len(found[mode][0])} codes, expected {count}")
    return {mode: (np.array(inl), np.array(dnl)) for mode, (inl, dnl) in found.items()}


def sample_folders(run, bench, corner):
    pattern = re.compile(rf"^{re.escape(corner)}_sample_(\d+)$")
    folder = run / "spec" / bench
    found = []
    if folder.is_dir():
        for path in folder.iterdir():
            match = pattern.match(path.name)
            if match:
                found.append((int(match.group(1)), path))
    if not found:
        raise PlotError(f"{folder}: no {corner}_sample_N folders")
    return [path for _, path in sorted(found)]


def plot_inl_dnl(run, output, run_name, table, corner="tt"):
    folders = sample_folders(run, "linearity", corner)
    curves = [read_curve(folder / "curve.csv") for folder in folders]
    limits = {("inl", 10): limit_of(table, "linearity.inl10_lsb"), ("dnl", 8): limit_of(table, "linearity.dnl8_lsb")}

    figure, axes = plt.subplots(2, 2, figsize=(8, 5.6), sharex="col")
    for row, (kind, label) in enumerate((("inl", "INL"), ("dnl", "DNL"))):
        for column, mode in enumerate((10, 8)):
            axis = axes[row][column]
            for curve in curves:
                values = curve[mode][0 if kind == "inl" else 1]
                axis.plot(np.arange(len(values)), values, linewidth=0.5)
            bound = limits.get((kind, mode), (None, None))[1]
            if bound is not None:
                for level in (bound, -bound):
                    axis.axhline(level, color="red", linestyle="--", linewidth=0.8)
                axis.text(0.01, 0.97, f"limit {bound:g} LSB", transform=axis.transAxes,
                          fontsize=7, color="red", va="top")
            axis.set_ylabel(f"{mode}-bit {label} (LSB)")
            axis.grid(True, alpha=0.3)
            if row == 1:
                axis.set_xlabel("code")
    figure.suptitle(f"INL and DNL at {corner}, {len(curves)} mismatch samples, {EXTRACTED}\n"
                    f"linearity bench, {run_name}", fontsize=9)
    figure.tight_layout()
    plots.save_png(figure, output)


# Settling

def worst_carry(directory, vdd):
    """Return (settle, mode, start, end) of the slowest carry, as the settling bench judges it."""
    worst = None
    for mode in (10, 8):
        path = directory / f"settling{mode}.txt"
        _, found, wrong = settling_post.analyse(path, mode, vdd)
        if wrong:
            start, end, name = wrong[0][:3]
            raise PlotError(f"{path}: {name} did not make the step from {start} to {end}")
        for settle, _, start, end in found:
            if worst is None or settle > worst[0]:
                worst = (settle, mode, start, end)
    if worst is None:
        raise PlotError(f"{directory}: no carry was timed")
    return worst


def plot_settling(run, output, run_name, corner="tt"):
    directory = run / "spec" / "settling" / corner
    vdd = run_vdd(directory)
    settle, mode, start, end = worst_carry(directory, vdd)
    index = next(entry[0] for entry in settling_post.TRANSITIONS[mode] if entry[1:3] == (start, end))

    # Take the edge, the LSB and the settled levels as the bench does
    path = directory / f"settling{mode}.txt"
    time, vectors = waveform.read_wrdata(path, settling_post.PROBES, single_scale=True)
    lsb = settling_post.LSB_A * waveform.replica_resistance(vectors["v(replica)"], settling_post.REPLICA_A)
    nominal = settling_post.FIRST_EDGE + index * settling_post.PERIOD
    edge = waveform.crossing(time, vectors["v(clk)"], vdd / 2, nominal - 5e-9)
    window = (edge - 20e-9, edge + settling_post.PERIOD - 5e-9)
    final_window = (edge + settling_post.PERIOD - 45e-9, edge + settling_post.PERIOD - 5e-9)
    inside = (time >= window[0]) & (time <= window[1])

    figure, axis = plt.subplots(figsize=(7, 4))
    for name, label in (("v(outp)", "outp"), ("v(outn)", "outn")):
        final = waveform.settled_value(time, vectors[name], *final_window)
        axis.plot((time[inside] - edge) * 1e9, (vectors[name][inside] - final) / lsb, label=label, linewidth=1)
    axis.axhspan(-0.5, 0.5, color="green", alpha=0.15, label="0.5 LSB band")
    axis.axvline(settle * 1e9, color="black", linestyle="--", linewidth=0.8)
    axis.text(settle * 1e9 + 2, 0.6, f"{settle * 1e9:.1f} ns", fontsize=8)
    axis.set_xlabel("time after the clock edge (ns)")
    axis.set_ylabel("error against the settled level (LSB)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8, loc="lower right")
    figure.suptitle(f"Slowest major carry at {corner}, {mode}-bit mode, code {start} to {end}, "
                    f"into the termination and 3 pF\nsettling bench, {EXTRACTED}, {run_name}", fontsize=9)
    figure.tight_layout()
    plots.save_png(figure, output)
    return settle


# Mode change

MODE_CHANGES = {"up": "8-bit to 10-bit at code 1023", "down": "10-bit to 8-bit at code 255"}


def plot_modechange(run, output, run_name, corner="tt"):
    directory = run / "spec" / "modechange" / corner
    vdd = run_vdd(directory)
    figure, axes = plt.subplots(2, 2, figsize=(8, 5.6), sharex=True)
    recoveries = {}
    for row, name in enumerate(MODE_CHANGES):
        path = directory / f"modechange_{name}.txt"
        result = modechange_post.analyse(path, name, vdd)
        if result["wrong"]:
            when, probe, code, measured = result["wrong"][0]
            raise PlotError(f"{path}: {probe} {modechange_post.MOMENTS[when]} is {measured:.2f} LSB, "
                            f"expected {code} LSB")
        recovery = recoveries[name] = result["recovery"]

        # Take the edge, the LSB and the final level as the bench does
        time, vectors = waveform.read_wrdata(path, modechange_post.PROBES, single_scale=True)
        lsb = modechange_post.LSB_A * waveform.replica_resistance(vectors["v(replica)"],
                                                                 modechange_post.REPLICA_A)
        edge = waveform.crossing(time, vectors["v(mode)"], vdd / 2, 0.0, rising=modechange_post.RUNS[name])
        outp = vectors["v(outp)"]
        final = waveform.settled_value(time, outp, time[-1] - 200e-9, time[-1])
        shifted = (time - edge) * 1e6

        axes[row][0].plot(shifted, outp / lsb, linewidth=1)
        axes[row][0].set_ylabel("outp (LSB)")
        axes[row][0].set_title(MODE_CHANGES[name], fontsize=8)
        error = axes[row][1]
        error.plot(shifted, (outp - final) / lsb, linewidth=1)
        error.axhspan(-0.5, 0.5, color="green", alpha=0.15)
        error.axvline(recovery * 1e6, color="black", linestyle="--", linewidth=0.8)
        error.text(recovery * 1e6 + 0.05, 1.2, f"{recovery * 1e6:.2f} us", fontsize=8)
        error.set_ylim(-3, 3)
        error.set_ylabel("outp error (LSB)")
        error.set_title("against the final level, 0.5 LSB band", fontsize=8)
        for axis in axes[row]:
            axis.grid(True, alpha=0.3)
    for axis in axes[1]:
        axis.set_xlabel("time after the mode pin changes (us)")
    figure.suptitle(f"Mode-change recovery at {corner}\nmode-change bench, {EXTRACTED}, {run_name}", fontsize=9)
    figure.tight_layout()
    plots.save_png(figure, output)
    return recoveries


# Full scale and compliance

def read_figures(path, names):
    """Return {name: value} for names from the 'name = value' lines of a run.log."""
    found = {}
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise PlotError(f"{path}:{number}: {name} {text!r} is not a number") from None
        if not math.isfinite(value):
            raise PlotError(f"{path}:{number}: {name} {text!r} is not finite")
        if name in found:
            raise PlotError(f"{path}:{number}: {name} is given twice")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise PlotError(f"{path}: no line for {', '.join(missing)}")
    return found


def plot_fullscale_compliance(run, output, run_name, table):
    corners = corner_names(table)
    panels = [
        ("fullscale", "ifs10_ua", "10-bit full scale (uA)"),
        ("fullscale", "ifs8_ua", "8-bit full scale (uA)"),
        ("compliance", "fs_shift_lsb", "full-scale shift, outp 0.2 to 0.8 V (LSB)"),
    ]
    values = {}
    for bench in ("fullscale", "compliance"):
        names = [name for panel_bench, name, _ in panels if panel_bench == bench]
        for corner in corners:
            found = read_figures(run / "spec" / bench / corner / "run.log", names)
            for name in names:
                values[(name, corner)] = found[name]

    figure, axes = plt.subplots(1, 3, figsize=(9, 3.6))
    positions = np.arange(len(corners))
    for axis, (bench, name, label) in zip(axes, panels):
        points = [values[(name, corner)] for corner in corners]
        axis.plot(positions, points, "o", color="tab:blue")
        for position, point in zip(positions, points):
            axis.annotate(f"{point:.4g}", (position, point), textcoords="offset points", xytext=(6, 3), fontsize=7)
        low, high = limit_of(table, f"{bench}.{name}")
        for bound in (low, high):
            if bound is not None:
                axis.axhline(bound, color="red", linestyle="--", linewidth=0.8)
        if low is None:
            axis.set_ylim(0, high * 1.15)
        axis.set_xticks(positions, corners, fontsize=7)
        axis.set_xlim(-0.5, len(corners) - 0.5)
        axis.set_title(label, fontsize=8)
        axis.grid(True, alpha=0.3)
    figure.suptitle(f"Full-scale current and its shift over the output range, limits dashed\n"
                    f"fullscale and compliance benches, {EXTRACTED}, {run_name}", fontsize=9)
    figure.tight_layout()
    plots.save_png(figure, output)
    return values


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet plots from a sign-off run.")
    parser.add_argument("run", nargs="?", default="build/signoff/ragscale",
                        help="sign-off run folder, holding spec/BENCH/CORNER")
    parser.add_argument("output", nargs="?", default="doc/plots", help="folder for the PNG files")
    parser.add_argument("--run-name", required=True, help="name of the run for the titles")
    args = parser.parse_args(argv)
    run = Path(args.run)
    output = Path(args.output)
    output.mkdir(parents=True, exist_ok=True)
    try:
        if not (run / "spec").is_dir():
            raise PlotError(f"{run}: no spec folder, so this is not a sign-off run")
        table = read_limits()
        print(f"datasheet_plots: reading {run}")
        plot_inl_dnl(run, output / "inl_dnl.png", args.run_name, table)
        plot_settling(run, output / "settling.png", args.run_name)
        plot_fullscale_compliance(run, output / "fullscale_compliance.png", args.run_name, table)
        plot_modechange(run, output / "modechange.png", args.run_name)

        # INL and whole-circuit plots of the same run
        curves = [folder / "curve.csv" for folder in sample_folders(run, "linearity", "tt")]
        for curve in curves:
            read_curve(curve)
        plots.plot_linearity(curves, output / "inl_tt.png", source=args.run_name)
        plots.plot_system(run / "spec" / "system" / "tt", output / "system_tt.png", source=args.run_name)
    except (PlotError, waveform.WaveformError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
