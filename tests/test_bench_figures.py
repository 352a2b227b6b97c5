# Figures of the transient benches on synthetic waveforms

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import modechange_post  # noqa: E402
import settling_post  # noqa: E402
import system_post  # noqa: E402
import waveform  # noqa: E402

VDD = 1.8


def write_wrdata(path, time, columns):
    names = list(columns)
    lines = ["time " + " ".join(names)]
    for index, value in enumerate(time):
        lines.append(f"{value:.12e} " + " ".join(f"{columns[name][index]:.12e}" for name in names))
    path.write_text("\n".join(lines) + "\n")
    return path


def clock(time):
    phase = np.mod(time - 100e-9, 200e-9)
    return np.where((time >= 100e-9) & (phase < 100e-9), VDD, 0.0)


# System bench

def system_file(path, mode, bowed_code=None, bow_lsb=0.0, supply=-300e-6):
    time = np.arange(0, 1700e-9, 1e-9)
    codes = system_post.CODES[mode]
    full = system_post.FULL_SCALE[mode]
    lsb = 0.7e-3
    outp = np.zeros_like(time)
    outn = np.zeros_like(time)
    for index, code in enumerate(codes):
        level = 0.01 + lsb * code + (bow_lsb * lsb if code == bowed_code else 0.0)
        start = 100e-9 + index * 200e-9
        outp[time >= start] = level
        outn[time >= start] = 0.01 + lsb * (full - code)
    return write_wrdata(path, time, {"v(outp)": outp, "v(outn)": outn,
                                     "i(vdd)": np.full_like(time, supply), "v(clk)": clock(time)})


@pytest.mark.parametrize("bow", [0.3, -0.6])
def test_system_error_and_power(tmp_path, bow):
    result = system_post.analyse(system_file(tmp_path / "s.txt", 10, 447, bow), 10, VDD)
    assert result["error_p"] == pytest.approx(abs(bow), abs=1e-3)
    assert result["code_p"] == 447
    assert result["error_n"] == pytest.approx(0.0, abs=1e-6)
    assert result["power_mw"] == pytest.approx(0.54, rel=1e-6)


def test_system_8bit_codes(tmp_path):
    result = system_post.analyse(system_file(tmp_path / "s.txt", 8, 76, 0.25), 8, VDD)
    assert result["error_p"] == pytest.approx(0.25, abs=1e-3) and result["code_p"] == 76


def test_system_garbled_file_fails(tmp_path):
    path = tmp_path / "s.txt"
    path.write_text("time v(outp) v(outn) i(vdd) v(clk)\n0 1 2 3\n")
    with pytest.raises(waveform.WaveformError, match=str(path)):
        system_post.analyse(path, 10, VDD)


# Settling bench

TAU = 10e-9


def settling_file(path, mode, slow_index=None, slow_tau=TAU, bump_cell=None, bump_v=0.0):
    time = np.arange(0, 1900e-9 if mode == 10 else 700e-9, 0.1e-9)
    lsb_v = 250e-9 * 2800.0
    levels = {10: [15, 16, 15, 511, 512, 511, 1007, 1008, 1007], 8: [127, 128, 127, 127]}[mode]
    full = 1023 if mode == 10 else 255
    columns = {name: np.zeros_like(time) for name in settling_post.PROBES}
    columns["v(clk)"] = clock(time)
    columns["v(replica)"] = np.full_like(time, 0.28)
    for name in settling_post.PROBES[4:]:
        columns[name] = np.full_like(time, 0.95)
    for name, sign in (("v(outp)", 1), ("v(outn)", -1)):
        trace = np.full_like(time, lsb_v * (levels[0] if sign > 0 else full - levels[0]))
        for index in range(1, len(levels)):
            edge = 100e-9 + index * 200e-9
            tau = slow_tau if index == slow_index else TAU
            old = lsb_v * (levels[index - 1] if sign > 0 else full - levels[index - 1])
            new = lsb_v * (levels[index] if sign > 0 else full - levels[index])
            after = time >= edge
            trace[after] = new + (old - new) * np.exp(-(time[after] - edge) / tau)
        columns[name] = trace
    if bump_cell is not None:
        edge = 100e-9 + 4 * 200e-9
        inside = (time >= edge + 1e-9) & (time <= edge + 3e-9)
        columns[f"v(xdut.xcore.src_{bump_cell})"][inside] += bump_v
    return write_wrdata(path, time, columns)


def test_settling_time_of_an_rc_step(tmp_path):
    _, found = settling_post.analyse(settling_file(tmp_path / "s.txt", 10), 10, VDD)
    # every measured carry ends 1 LSB from where it started
    expected = TAU * math.log(1 / 0.5)
    worst = max(settle for settle, _, _, _ in found)
    assert worst == pytest.approx(expected, rel=0.02)


def test_slow_carry_is_the_worst(tmp_path):
    _, found = settling_post.analyse(settling_file(tmp_path / "s.txt", 10, slow_index=5, slow_tau=25e-9), 10, VDD)
    worst = max(found)
    assert (worst[2], worst[3]) == (512, 511)
    assert worst[0] == pytest.approx(25e-9 * math.log(2), rel=0.03)


def test_cascode_excursion(tmp_path):
    _, found = settling_post.analyse(settling_file(tmp_path / "s.txt", 10, bump_cell=31, bump_v=0.02), 10, VDD)
    excursions = {(start, end): excursion for _, excursion, start, end in found}
    assert excursions[(511, 512)] == pytest.approx(0.02, rel=1e-6)
    assert excursions[(15, 16)] == pytest.approx(0.0, abs=1e-12)


def test_8bit_carries(tmp_path):
    resistance, found = settling_post.analyse(settling_file(tmp_path / "s.txt", 8), 8, VDD)
    assert resistance == pytest.approx(2800.0)
    assert len(found) == 2


# Mode-change bench

def modechange_file(path, rising, tau=0.5e-6, bump=0.005):
    time = np.arange(0, 6.3e-6, 2e-9)
    lsb_v = 250e-9 * 2800.0
    edge = 300.5e-9
    start, end = (255, 1023) if rising else (255, 255)
    outp = np.full_like(time, start * lsb_v)
    after = time >= edge
    if rising:
        outp[after] = end * lsb_v + (start - end) * lsb_v * np.exp(-(time[after] - edge) / tau)
    else:
        outp[after] = end * lsb_v - 20 * lsb_v * np.exp(-(time[after] - edge) / tau)
    mode = np.where(time >= edge, VDD, 0.0) if rising else np.where(time >= edge, 0.0, VDD)
    core = np.full_like(time, 0.68)
    core[(time > edge) & (time < edge + 50e-9)] += bump
    return write_wrdata(path, time, {"v(outp)": outp, "v(outn)": np.zeros_like(time), "v(mode)": mode,
                                     "v(replica)": np.full_like(time, 0.28),
                                     "v(xdut.xcore.vbc_core)": core, "v(xdut.xcore.vbp)": np.full_like(time, 0.6)})


def test_mode_change_recovery_and_step(tmp_path):
    recovery, step, _ = modechange_post.analyse(modechange_file(tmp_path / "up.txt", True), True, VDD)
    assert recovery == pytest.approx(0.5e-6 * math.log(768 / 0.5), rel=0.02)
    assert step == pytest.approx(0.005, rel=1e-6)


def test_mode_change_down_dip(tmp_path):
    recovery, _, dip = modechange_post.analyse(modechange_file(tmp_path / "down.txt", False), False, VDD)
    assert dip == pytest.approx(20.0, rel=0.02)
    assert recovery == pytest.approx(0.5e-6 * math.log(20 / 0.5), rel=0.03)
