#!/usr/bin/env python3
"""Datasheet plots."""

import argparse
import csv
import io
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import waveform  # noqa: E402

SYSTEM_VECTORS = ["v(outp)", "v(outn)", "i(vdd)", "v(clk)", "v(replica)", "v(xdut.xcore.vbp)"]
EXTRACTED = "extracted matrix, other blocks on schematics"


def save_png(figure, output):
    # Reduce the picture to a palette of 128 colours, because 16 curves of a
    # thousand points each make a full-colour PNG of over 200 kB.
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=90)
    plt.close(figure)
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB").quantize(colors=128, method=Image.Quantize.MEDIANCUT)
    image.save(output, optimize=True, dpi=(90, 90))
    print(f"plots: wrote {output} ({Path(output).stat().st_size // 1024} kB)")


def plot_system(run, output, source=None):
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
    figure.suptitle(f"Whole circuit at {run.name}, {EXTRACTED}\nsystem bench, {source or run}", fontsize=9)
    figure.tight_layout()
    save_png(figure, output)


def plot_linearity(curves, output, source=None):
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
    corner = curves[0].parent.name.split("_sample_")[0]
    figure.suptitle(f"INL at {corner}, {len(curves)} mismatch samples, {EXTRACTED}\n"
                    f"linearity bench, {source or curves[0].parent.parent}", fontsize=9)
    figure.tight_layout()
    save_png(figure, output)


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
