# ragscale waveform measurements

import math
import re
from pathlib import Path

import numpy as np

_NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


class WaveformError(ValueError):
    pass


def _is_number(text):
    return bool(_NUMBER.fullmatch(text))


def read_wrdata(path, names=None, single_scale=False):
    """Read an ngspice wrdata file and return (time, {name: values}).

    Lines hold time/value pairs (t v1 t v2 ...), or one time column when
    wr_singlescale was set. A header line from wr_vecnames sets the layout and
    is checked against names when both are present. Without a header, names
    must be given and single_scale tells the layout.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise WaveformError(f"{path}: cannot read ({error.strerror})") from None

    lines = [(number, line.split()) for number, line in
             enumerate(text.splitlines(), start=1) if line.strip()]
    if not lines:
        raise WaveformError(f"{path}: empty file")

    # Take names and layout from the header
    header_number, header = lines[0]
    if not any(_is_number(field) for field in header):
        lines = lines[1:]
        single_scale = not (len(header) % 2 == 0 and
                            all(field == header[0] for field in header[0::2]))
        header_names = header[1:] if single_scale else header[1::2]
        if not header_names:
            raise WaveformError(f"{path}:{header_number}: header names no vector")
        if names is None:
            names = header_names
        elif [name.lower() for name in names] != [name.lower() for name in header_names]:
            raise WaveformError(
                f"{path}:{header_number}: header names {' '.join(header_names)}, "
                f"expected {' '.join(names)}")
    elif names is None:
        raise WaveformError(f"{path}: no header line and no vector names given")

    names = list(names)
    if not names:
        raise WaveformError(f"{path}: no vector names")
    if not lines:
        raise WaveformError(f"{path}: no data after the header")
    width = len(names) + 1 if single_scale else 2 * len(names)

    # Parse the data lines
    rows = np.empty((len(lines), width))
    for index, (number, fields) in enumerate(lines):
        where = f"{path}:{number}"
        if len(fields) != width:
            raise WaveformError(f"{where}: expected {width} fields, found {len(fields)}")
        for column, field in enumerate(fields):
            if not _is_number(field):
                raise WaveformError(f"{where}: field {column + 1} {field!r} is not a number")
            value = float(field)
            if not math.isfinite(value):
                raise WaveformError(f"{where}: field {column + 1} {field!r} is not finite")
            rows[index, column] = value
        if not single_scale and np.any(rows[index, 0::2] != rows[index, 0]):
            raise WaveformError(f"{where}: time columns disagree")
        if index and rows[index, 0] < rows[index - 1, 0]:
            raise WaveformError(f"{where}: time runs backwards")

    time = rows[:, 0]
    values = rows[:, 1:] if single_scale else rows[:, 1::2]
    return time, {name: values[:, column].copy() for column, name in enumerate(names)}


def _check_trace(t, y):
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or t.shape != y.shape:
        raise WaveformError("time and value arrays must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise WaveformError("time or value holds a non-finite sample")
    if np.any(np.diff(t) < 0):
        raise WaveformError("time runs backwards")
    return t, y


def _window(t, t0, t1):
    inside = (t >= t0) & (t <= t1)
    if not np.any(inside):
        raise WaveformError(f"no samples between {t0:.6g} s and {t1:.6g} s")
    return inside


def settled_value(t, y, t0, t1):
    """Return the time-weighted mean of y over [t0, t1]."""
    t, y = _check_trace(t, y)
    inside = _window(t, t0, t1)
    times = t[inside]
    values = y[inside]
    span = times[-1] - times[0]
    if span == 0.0:
        return float(np.mean(values))

    # Weight by time because ngspice steps are uneven
    area = np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2.0
    return float(area / span)


def settling_time(t, y, t_step, tolerance, final=None, t_end=None):
    """Return the time after t_step from which y stays within tolerance of final."""
    t, y = _check_trace(t, y)
    if not tolerance > 0:
        raise WaveformError(f"tolerance {tolerance!r} must be positive")
    if t_end is None:
        t_end = t[-1]
    if not t_end > t_step:
        raise WaveformError(f"window end {t_end:.6g} s is not after the step at {t_step:.6g} s")
    if t_step < t[0] or t_end > t[-1]:
        raise WaveformError(
            f"window {t_step:.6g} s to {t_end:.6g} s lies outside the trace "
            f"{t[0]:.6g} s to {t[-1]:.6g} s")
    if final is None:
        final = settled_value(t, y, t_end - 0.1 * (t_end - t_step), t_end)

    inside = _window(t, t_step, t_end)
    times = t[inside]
    error = np.abs(y[inside] - final)
    outside = np.flatnonzero(error > tolerance)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == len(times) - 1:
        raise WaveformError(
            f"signal does not settle within {tolerance:.6g} of {final:.6g} "
            f"by {t_end:.6g} s")

    # Interpolate the crossing into the tolerance band
    before, after = error[last], error[last + 1]
    fraction = (before - tolerance) / (before - after)
    crossing = times[last] + fraction * (times[last + 1] - times[last])
    return float(crossing - t_step)


def endpoint_error(codes, values):
    """Return (worst |error| in LSB, code) against the line through the end codes."""
    codes = np.asarray(codes)
    values = np.asarray(values, dtype=float)
    if codes.ndim != 1 or codes.shape != values.shape:
        raise WaveformError("codes and values must be one-dimensional and of equal length")
    if len(np.unique(codes)) != len(codes):
        raise WaveformError("codes repeat")
    if len(codes) < 2:
        raise WaveformError("at least two codes are needed")
    if not np.all(np.isfinite(values)):
        raise WaveformError("values hold a non-finite sample")

    low = int(np.argmin(codes))
    high = int(np.argmax(codes))
    lsb = (values[high] - values[low]) / (codes[high] - codes[low])
    if lsb == 0.0:
        raise WaveformError("highest and lowest codes give the same value")
    error = np.abs((values - values[low]) / lsb - (codes - codes[low]))
    index = int(np.argmax(error))
    return float(error[index]), codes[index].item()


def replica_resistance(y, current):
    """Return the termination's value from a replica's voltage at a known current."""
    values = np.asarray(y, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise WaveformError("replica trace is empty or holds a non-finite sample")
    voltage = float(np.mean(values))
    if not voltage > 0:
        raise WaveformError(f"replica voltage {voltage:.6g} V is not positive")
    if not current > 0:
        raise WaveformError(f"replica current {current!r} A must be positive")
    return voltage / current


def excursion(t, y, t0, t1, reference):
    """Return the largest |y - reference| within [t0, t1]."""
    t, y = _check_trace(t, y)
    inside = _window(t, t0, t1)
    return float(np.max(np.abs(y[inside] - reference)))


def crossing(t, y, level, after, rising=True):
    """First time after `after` where y crosses level in the given direction, interpolated."""
    t, y = _check_trace(t, y)
    above = y >= level if rising else y <= level
    for index in np.nonzero((t > after)[1:] & above[1:] & ~above[:-1])[0] + 1:
        t0, t1, y0, y1 = t[index - 1], t[index], y[index - 1], y[index]
        return float(t0 + (level - y0) * (t1 - t0) / (y1 - y0))
    raise WaveformError(f"no {'rising' if rising else 'falling'} crossing of {level:.6g} after {after:.6g} s")
