# Waveform measurements

import math
from pathlib import Path

import numpy as np
import pytest

import waveform

CASES = Path(__file__).resolve().parent / "cases"
TAU = 10e-9
STEP_AT = 10e-9


def line_of(path, text):
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if text in line:
            return number
    raise AssertionError(f"{text!r} not in {path}")


def rc_step(tau=TAU, stop=200e-9, points=20001, rising=True):
    t = np.linspace(0.0, stop, points)
    y = 1.0 - np.exp(-t / tau)
    return t, (y if rising else 1.0 - y)


# Reading ngspice wrdata files

@pytest.mark.parametrize("case, names", [
    ("waveform_rc_pairs.txt", ["v(out)", "v(in)"]),
    ("waveform_rc_named.txt", None),
    ("waveform_rc_named.txt", ["V(out)", "V(in)"]),
    ("waveform_rc_single.txt", None),
])
def test_reads_ngspice_layouts(case, names):
    time, vectors = waveform.read_wrdata(CASES / case, names)
    assert list(vectors) == (names or ["v(out)", "v(in)"])
    assert len(time) == 145
    assert time[0] == 0.0 and time[-1] == pytest.approx(120e-9)
    values_in = vectors[(names or ["v(out)", "v(in)"])[1]]
    assert values_in[0] == 0.0 and values_in[-1] == 1.0
    assert np.all(np.diff(time) >= 0)


def test_layouts_agree(tmp_path):
    single_file = CASES / "waveform_rc_single.txt"
    time_pairs, pairs = waveform.read_wrdata(CASES / "waveform_rc_pairs.txt", ["out", "in"])
    time_single, single = waveform.read_wrdata(single_file, ["v(out)", "v(in)"])
    assert np.array_equal(time_pairs, time_single)
    assert np.array_equal(pairs["out"], single["v(out)"])

    # Drop the header and tell the layout instead
    headerless = tmp_path / "single.txt"
    headerless.write_text("".join(single_file.read_text().splitlines(True)[1:]))
    time_bare, bare = waveform.read_wrdata(headerless, ["out", "in"], single_scale=True)
    assert np.array_equal(time_bare, time_single)
    assert np.array_equal(bare["in"], single["v(in)"])


def test_ngspice_rc_settles_as_expected():
    # The deck waveform_rc.cir made this file with tau = 10 ns and the step at 10 ns
    time, vectors = waveform.read_wrdata(CASES / "waveform_rc_named.txt")
    settle = waveform.settling_time(time, vectors["v(out)"], STEP_AT, 0.01)
    assert settle == pytest.approx(TAU * math.log(100), rel=0.02)


@pytest.mark.parametrize("case, text, message", [
    ("waveform_garbled.txt", "1.0000#000e+00", "field 4 '1.0000#000e+00' is not a number"),
    ("waveform_short.txt", " 2.00000000e-09 ", "expected 4 fields, found 3"),
    ("waveform_time_mismatch.txt", "4.10000000e-09", "time columns disagree"),
    ("waveform_backwards.txt", " 2.00000000e-09 ", "time runs backwards"),
])
def test_bad_data_names_file_and_line(case, text, message):
    path = CASES / case
    number = line_of(path, text)
    with pytest.raises(waveform.WaveformError) as caught:
        waveform.read_wrdata(path)
    assert f"{path}:{number}: {message}" in str(caught.value)


def test_empty_file_fails():
    path = CASES / "waveform_empty.txt"
    with pytest.raises(waveform.WaveformError, match=f"^{path}: empty file$"):
        waveform.read_wrdata(path, ["v(out)"])


def test_header_without_data_fails():
    path = CASES / "waveform_header_only.txt"
    with pytest.raises(waveform.WaveformError, match="no data after the header"):
        waveform.read_wrdata(path)


def test_header_must_match_names():
    path = CASES / "waveform_rc_named.txt"
    with pytest.raises(waveform.WaveformError, match=r"waveform_rc_named.txt:1: header names"):
        waveform.read_wrdata(path, ["v(in)", "v(out)"])


def test_names_needed_without_header():
    with pytest.raises(waveform.WaveformError, match="no header line and no vector names"):
        waveform.read_wrdata(CASES / "waveform_rc_pairs.txt")


def test_wrong_vector_count_fails():
    path = CASES / "waveform_rc_pairs.txt"
    message = r"waveform_rc_pairs.txt:1: expected 6 fields, found 4"
    with pytest.raises(waveform.WaveformError, match=message):
        waveform.read_wrdata(path, ["a", "b", "c"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(waveform.WaveformError, match="absent.txt: cannot read"):
        waveform.read_wrdata(tmp_path / "absent.txt", ["v(out)"])


# Settling time

@pytest.mark.parametrize("tolerance", [0.01, 0.001])
@pytest.mark.parametrize("rising", [True, False])
def test_rc_settling_time(tolerance, rising):
    t, y = rc_step(rising=rising)
    final = 1.0 if rising else 0.0
    expected = TAU * math.log(1 / tolerance)
    assert waveform.settling_time(t, y, 0.0, tolerance, final=final) == \
        pytest.approx(expected, rel=0.02)
    assert waveform.settling_time(t, y, 0.0, tolerance) == pytest.approx(expected, rel=0.02)


def test_settling_counts_from_the_step():
    t, y = rc_step()
    t = t + 50e-9
    settle = waveform.settling_time(t, y, 50e-9, 0.01, final=1.0)
    assert settle == pytest.approx(TAU * math.log(100), rel=0.02)


def test_settling_interpolates_between_samples():
    # The error falls from 0.04 to 0 between 3 s and 4 s, so it crosses 0.02 at 3.5 s
    t = np.arange(8.0)
    y = np.array([0.0, 0.5, 0.9, 0.96, 1.0, 1.0, 1.0, 1.0])
    assert waveform.settling_time(t, y, 1.0, 0.02, final=1.0) == pytest.approx(2.5)


def test_settling_waits_for_last_excursion():
    # Settled by 20 ns, then a glitch at 120 ns that lasts until 125 ns
    t = np.linspace(0.0, 300e-9, 30001)
    y = 1.0 - np.exp(-t / 2e-9)
    y[(t >= 120e-9) & (t <= 125e-9)] += 0.05
    settle = waveform.settling_time(t, y, 0.0, 0.01, final=1.0)
    assert settle == pytest.approx(125e-9, rel=0.001)


@pytest.mark.parametrize("final", [1.0, None])
def test_ramp_never_settles(final):
    t = np.linspace(0.0, 100e-9, 1001)
    with pytest.raises(waveform.WaveformError, match="does not settle"):
        waveform.settling_time(t, t * 2e7, 0.0, 0.01, final=final)


def test_settling_window_end():
    t, y = rc_step()
    with pytest.raises(waveform.WaveformError, match="does not settle"):
        waveform.settling_time(t, y, 0.0, 0.001, final=1.0, t_end=50e-9)


def test_settling_rejects_bad_tolerance():
    t, y = rc_step()
    with pytest.raises(waveform.WaveformError, match="tolerance"):
        waveform.settling_time(t, y, 0.0, 0.0)


# Endpoint error

@pytest.mark.parametrize("bump, dip, worst, code", [
    (0.10, -0.15, 0.6, 9),
    (0.15, -0.10, 0.6, 5),
])
def test_endpoint_error_sign_either_way(bump, dip, worst, code):
    codes = np.arange(16)
    values = 0.25 * codes + 1.0
    values[5] += bump
    values[9] += dip
    error, at = waveform.endpoint_error(codes, values)
    assert error == pytest.approx(worst)
    assert at == code


def test_endpoint_error_uses_end_codes():
    # Codes out of order, and a gain error that the end codes take out
    codes = np.array([512, 0, 1023, 256, 768])
    values = 2e-7 * codes + 5e-9
    values[3] += 0.5 * 2e-7
    error, at = waveform.endpoint_error(codes, values)
    assert error == pytest.approx(0.5)
    assert at == 256


def test_endpoint_error_rejects_repeated_codes():
    with pytest.raises(waveform.WaveformError, match="codes repeat"):
        waveform.endpoint_error([0, 1, 1, 2], [0.0, 1.0, 1.0, 2.0])


# Excursion and settled value

@pytest.mark.parametrize("peak, trough, expected", [
    (0.3, -0.5, 0.5),
    (0.5, -0.3, 0.5),
])
def test_excursion_sign_either_way(peak, trough, expected):
    t = np.linspace(0.0, 10.0, 101)
    y = np.full_like(t, 2.0)
    y[30] += peak
    y[60] += trough
    y[95] += 4.0
    assert waveform.excursion(t, y, 1.0, 9.0, 2.0) == pytest.approx(expected)


def test_excursion_empty_window_raises():
    t = np.linspace(0.0, 10.0, 11)
    with pytest.raises(waveform.WaveformError, match="no samples"):
        waveform.excursion(t, t, 3.2, 3.8, 0.0)


def test_settled_value_weights_by_time():
    # A ramp sampled unevenly still averages to its midpoint
    t = np.array([0.0, 0.1, 0.15, 0.2, 0.6, 1.0, 2.0])
    y = t.copy()
    assert waveform.settled_value(t, y, 0.0, 1.0) == pytest.approx(0.5)
    assert waveform.settled_value(t, np.full_like(t, 3.0), 0.5, 2.0) == pytest.approx(3.0)


def test_settled_value_empty_window_raises():
    t = np.linspace(0.0, 10.0, 11)
    with pytest.raises(waveform.WaveformError, match="no samples"):
        waveform.settled_value(t, t, 3.2, 3.8)


# Edge crossings

def test_crossing_of_a_ramp_is_interpolated():
    t = np.linspace(0.0, 10e-9, 11)
    y = np.linspace(0.0, 1.8, 11)
    assert waveform.crossing(t, y, 0.9, 0.0) == pytest.approx(5e-9, rel=1e-9)
    assert waveform.crossing(t, y, 0.45, 0.0) == pytest.approx(2.5e-9, rel=1e-9)


def test_crossing_takes_the_direction_asked():
    t = np.linspace(0.0, 40e-9, 401)
    y = 0.9 + 0.9 * np.sin(2 * np.pi * t / 20e-9)
    rising = waveform.crossing(t, y, 0.9, 1e-9, rising=True)
    falling = waveform.crossing(t, y, 0.9, 1e-9, rising=False)
    assert rising == pytest.approx(20e-9, abs=1e-11)
    assert falling == pytest.approx(10e-9, abs=1e-11)


def test_crossing_after_a_time():
    t = np.linspace(0.0, 50e-9, 501)
    y = 0.9 + 0.9 * np.sin(2 * np.pi * t / 20e-9)
    assert waveform.crossing(t, y, 0.9, 21e-9, rising=True) == pytest.approx(40e-9, abs=1e-11)


def test_no_crossing_fails():
    t = np.linspace(0.0, 10e-9, 11)
    with pytest.raises(waveform.WaveformError, match="no rising crossing"):
        waveform.crossing(t, np.zeros(11), 0.9, 0.0)


# Termination from a replica

def test_replica_resistance_of_a_known_trace():
    assert waveform.replica_resistance(np.full(50, 0.28), 100e-6) == pytest.approx(2800.0, rel=1e-12)


def test_replica_resistance_is_the_mean():
    trace = np.concatenate([np.full(10, 0.27), np.full(10, 0.29)])
    assert waveform.replica_resistance(trace, 100e-6) == pytest.approx(2800.0, rel=1e-12)


@pytest.mark.parametrize("trace, current", [
    (np.zeros(5), 100e-6),
    (np.full(5, -0.28), 100e-6),
    (np.array([0.28, np.nan]), 100e-6),
    (np.array([]), 100e-6),
    (np.full(5, 0.28), 0.0),
])
def test_replica_resistance_rejects_bad_input(trace, current):
    with pytest.raises(waveform.WaveformError):
        waveform.replica_resistance(trace, current)
