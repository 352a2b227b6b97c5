#!/usr/bin/env python3
"""Power-up test waveforms."""

# This script writes the tests/cases/powerup_*.txt files, in the layout of the
# power-up deck's wrdata file. Run it from the project's root to write them again.

import math
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
NAMES = ["v(outp)", "v(outn)", "v(vdd)", "v(iref)", "v(xcore.vbp)", "v(xcore.vbc_core)"]
VDD = 1.8
RAMP = 10e-6
FULL_SCALE_V = 1023 * 250e-9 * 2800.0
LSB_V = FULL_SCALE_V / 1023
DELAY = 200e-6
TAU = 50e-6


def grid(stop):
    ramp = [index * 0.5e-6 for index in range(20)]
    rest = [RAMP + index * 5e-6 for index in range(int(round((stop - RAMP) / 5e-6)) + 1)]
    return ramp + rest


def first_order(time, level=FULL_SCALE_V, tau=TAU):
    return level * (1.0 - math.exp(-(time - DELAY) / tau)) if time > DELAY else 0.0


def bumps(time, pulses):
    # Each pulse holds outp above its curve at two samples, 5 us apart.
    return sum(height * LSB_V for start, height in pulses if start - 1e-9 <= time <= start + 5e-6 + 1e-9)


def supply(time, top=VDD):
    return top * min(time / RAMP, 1.0)


def rows(stop=1e-3, outp=first_order, top=VDD):
    for time in grid(stop):
        rail = supply(time, top)
        yield [time, outp(time), 0.0, rail, 0.845 * rail / VDD, 0.62 * rail / VDD, 0.676 * rail / VDD]


def write(name, lines):
    text = " time " + " ".join(f"{name:<16s}" for name in NAMES) + "\n"
    text += "".join(" " + " ".join(f"{value: .9e}" for value in line) + "\n" for line in lines)
    (HERE / name).write_text(text)
    print(f"powerup_cases: wrote {HERE / name}")


def main():
    write("powerup_first_order.txt", rows())
    write("powerup_late_big_then_small.txt",
          rows(outp=lambda time: first_order(time) + bumps(time, [(650e-6, 3.0), (750e-6, 0.8)])))
    write("powerup_late_small_then_big.txt",
          rows(outp=lambda time: first_order(time) + bumps(time, [(650e-6, 0.8), (750e-6, 3.0)])))
    write("powerup_unsettled.txt", rows(outp=lambda time: first_order(time, tau=300e-6)))
    write("powerup_eight_bit.txt", rows(outp=lambda time: first_order(time, level=FULL_SCALE_V / 4)))
    write("powerup_low_supply.txt", rows(top=1.5))

    # Spoil the outp field of file line 101
    text = (HERE / "powerup_first_order.txt").read_text().splitlines(True)
    fields = text[100].split()
    fields[1] = fields[1].replace("e", "#", 1)
    text[100] = " " + " ".join(fields) + "\n"
    (HERE / "powerup_garbled.txt").write_text("".join(text))
    print(f"powerup_cases: wrote {HERE / 'powerup_garbled.txt'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
