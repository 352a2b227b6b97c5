#!/usr/bin/env python3
"""Datasheet plots."""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import waveform  # noqa: E402

SYSTEM_VECTORS = ["v(outp)", "v(outn)", "i(vdd)", "v(clk)", "v(replica)", "v(xdut.xcore.vbp)"]


def plot_system(run, output):
    figure, axes = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    for axis, mode in zip(axes, (10, 8)):
        path = run / f"system{mode}.txt"
        time, vectors = waveform.read_wrdata(path, SYSTEM_VECTORS, single_scale=True)
        axis.plot(time * 1e6, vectors["v(outp)"] * 1e3, label="outp")
        axis.plot(time * 1e6, vectors["v(outn)"] * 1e3, label="outn")
        axis.set_ylabel(f"{mode}-bit mode (mV)")
        axis.grid(True, alpha=0.3)
        axis.legend(loc="upper left", fontsize=8)
    axes[-1].set_xlabel("time (us)")
    figure.suptitle(f"Whole circuit on transistors, extracted matrix, {run.name}", fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    plt.close(figure)
    print(f"plots: wrote {output}")


def plot_linearity(curves, output):
    figure, axes = plt.subplots(2, 1, figsize=(7, 5))
    for curve in curves:
        rows = list(csv.DictReader(curve.open()))
        for axis, mode in zip(axes, ("10", "8")):
            picked = [row for row in rows if row["mode"] == mode]
            if not picked:
                raise SystemExit(f"plots: {curve} has no mode {mode} rows")
            axis.plot([int(row["code"]) for row in picked], [float(row["inl_lsb"]) for row in picked],
                      linewidth=0.6, label=curve.parent.name)
    for axis, mode in zip(axes, ("10", "8")):
        axis.set_ylabel(f"{mode}-bit INL (LSB)")
        axis.set_xlabel("code")
        axis.grid(True, alpha=0.3)
        if len(curves) <= 4:
            axis.legend(fontsize=7)
    figure.suptitle(f"INL of {len(curves)} mismatch samples, schematic, linearity bench", fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    plt.close(figure)
    print(f"plots: wrote {output}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet plots from bench runs.")
    parser.add_argument("system", help="folder of a system bench run (holds system10.txt, system8.txt)")
    parser.add_argument("output", help="folder for the PNG files")
    parser.add_argument("--linearity", nargs="*", default=[], help="curve.csv files of linearity runs")
    args = parser.parse_args(argv)
    output = Path(args.output)
    output.mkdir(parents=True, exist_ok=True)
    try:
        plot_system(Path(args.system), output / "system_tt.png")
        if args.linearity:
            plot_linearity([Path(path) for path in args.linearity], output / "inl_tt.png")
    except waveform.WaveformError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
