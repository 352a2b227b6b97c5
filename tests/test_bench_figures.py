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
TERMINATION = 2800.0
LSB_V = 250e-9 * TERMINATION
REPLICA_V = 100e-6 * TERMINATION
VBP_V = 0.52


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


def figures(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("#") or " = " not in line:
            continue
        name, value = line.split(" = ")
        found[name.strip()] = float(value)
    return found


def run_main(module, directory, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(directory))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    status = module.main()
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def garble(path, line_number):
    lines = path.read_text().splitlines()
    fields = lines[line_number - 1].split()
    fields[2] = "7.1#3e-04"
    lines[line_number - 1] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")


# System bench

def system_levels(mode, outp_error=None, outn_error=None, gain=1.0, swap=False, invert=False):
    codes = np.array(system_post.CODES[mode])
    full = system_post.FULL_SCALE[mode]
    shown = full - codes if invert else codes
    outp = gain * LSB_V * shown
    outn = gain * LSB_V * (full - shown)
    for code, error in (outp_error or {}).items():
        outp[list(codes).index(code)] += error * LSB_V
    for code, error in (outn_error or {}).items():
        outn[list(codes).index(code)] += error * LSB_V
    return (outn, outp) if swap else (outp, outn)


def system_file(path, mode, supply=-300e-6, flat=False, vbp_drift=None, vbp_ramp_uv_per_us=0.0, **levels):
    time = np.arange(0, 1700e-9, 1e-9)
    outp_levels, outn_levels = system_levels(mode, **levels)
    outp = np.zeros_like(time)
    outn = np.zeros_like(time)
    vbp = np.full_like(time, VBP_V)
    codes = system_post.CODES[mode]
    for index in range(len(outp_levels)):
        start = 100e-9 + index * 200e-9
        outp[time >= start] = outp_levels[index]
        outn[time >= start] = outn_levels[index]
        vbp[time >= start] = VBP_V + (vbp_drift or {}).get(codes[index], 0.0) * 1e-6
    if flat:
        outp[:] = outp_levels[0]
    vbp += vbp_ramp_uv_per_us * 1e-6 * time * 1e6
    return write_wrdata(path, time, {"v(outp)": outp, "v(outn)": outn,
                                     "i(vdd)": np.full_like(time, supply), "v(clk)": clock(time),
                                     "v(replica)": np.full_like(time, REPLICA_V),
                                     "v(xdut.xcore.vbp)": vbp})


def system_run(directory, mode10=None, mode8=None):
    system_file(directory / "system10.txt", 10, supply=-300e-6, **(mode10 or {}))
    system_file(directory / "system8.txt", 8, supply=-100e-6, **(mode8 or {}))


@pytest.mark.parametrize("bow", [0.3, -0.6])
def test_system_error_and_power(tmp_path, bow):
    result = system_post.analyse(system_file(tmp_path / "s.txt", 10, outp_error={447: bow}), 10, VDD)
    assert result["error_p"] == pytest.approx(bow, abs=1e-6)
    assert result["code_p"] == 447
    assert result["error_n"] == pytest.approx(0.0, abs=1e-6)
    assert result["lsb"] == pytest.approx(LSB_V, rel=1e-9)
    assert result["power_mw"] == pytest.approx(0.54, rel=1e-6)


def test_system_8bit_codes(tmp_path):
    result = system_post.analyse(system_file(tmp_path / "s.txt", 8, outp_error={76: 0.25}), 8, VDD)
    assert result["error_p"] == pytest.approx(0.25, abs=1e-6) and result["code_p"] == 76


def test_system_ideal_run(tmp_path, monkeypatch, capsys):
    system_run(tmp_path, mode10={"outp_error": {0: 3e-6 / LSB_V}})
    status, out, _ = run_main(system_post, tmp_path, monkeypatch, capsys)
    found = figures(out)
    assert status == 0
    # a few uV at code 0 is judged as at every code
    assert found["error10_outp_lsb"] == pytest.approx(3e-6 / LSB_V, abs=1e-4)
    assert found["error10_outn_lsb"] == pytest.approx(0.0, abs=1e-4)
    assert found["error_lsb"] == pytest.approx(3e-6 / LSB_V, abs=1e-4)
    assert found["power10_mw"] == pytest.approx(0.54, rel=1e-6)
    assert found["power8_mw"] == pytest.approx(0.18, rel=1e-6)
    assert "# mode 10: termination 2800.0 Ohm" in out


@pytest.mark.parametrize("outp_error, outn_error, worst", [
    ({447: 0.3}, {149: -0.2}, 0.3),
    ({447: 0.2}, {149: -0.3}, 0.3),
])
def test_system_worst_output_either_way(tmp_path, monkeypatch, capsys, outp_error, outn_error, worst):
    system_run(tmp_path, mode10={"outp_error": outp_error, "outn_error": outn_error})
    status, out, _ = run_main(system_post, tmp_path, monkeypatch, capsys)
    found = figures(out)
    assert status == 0
    assert found["error10_outp_lsb"] == pytest.approx(outp_error[447], abs=1e-4)
    assert found["error10_outn_lsb"] == pytest.approx(outn_error[149], abs=1e-4)
    assert found["error_lsb"] == pytest.approx(worst, abs=1e-4)
    assert "# mode 10 worst outp error at code 447" in out
    assert "# mode 10 worst outn error at code 149" in out


@pytest.mark.parametrize("error10, error8", [(0.45, -0.2), (0.2, -0.45)])
def test_system_worst_mode_either_way(tmp_path, monkeypatch, capsys, error10, error8):
    system_run(tmp_path, mode10={"outp_error": {732: error10}}, mode8={"outn_error": {42: error8}})
    status, out, _ = run_main(system_post, tmp_path, monkeypatch, capsys)
    found = figures(out)
    assert status == 0
    assert found["error10_outp_lsb"] == pytest.approx(error10, abs=1e-4)
    assert found["error8_outn_lsb"] == pytest.approx(error8, abs=1e-4)
    assert found["error_lsb"] == pytest.approx(0.45, abs=1e-4)
    assert "# mode 8 worst outn error at code 42" in out


@pytest.mark.parametrize("first, last, worst, code", [
    (0.2, -0.35, -0.35, 870),
    (-0.35, 0.2, -0.35, 149),
])
def test_system_worst_code_keeps_its_sign(tmp_path, monkeypatch, capsys, first, last, worst, code):
    system_run(tmp_path, mode10={"outp_error": {149: first, 870: last}})
    status, out, _ = run_main(system_post, tmp_path, monkeypatch, capsys)
    found = figures(out)
    assert found["error10_outp_lsb"] == pytest.approx(worst, abs=1e-4)
    assert found["error_lsb"] == pytest.approx(0.35, abs=1e-4)
    assert f"# mode 10 worst outp error at code {code}" in out


@pytest.mark.parametrize("mode10, mode8, worst", [
    ({"swap": True}, None, 1023.0),
    (None, {"swap": True}, 255.0),
    ({"invert": True}, None, 1023.0),
    ({"gain": 0.5}, None, 511.5),
    (None, {"gain": 2.0}, 255.0),
    ({"flat": True}, None, 1023.0),
])
def test_system_wrong_output_fails_its_row(tmp_path, monkeypatch, capsys, mode10, mode8, worst):
    system_run(tmp_path, mode10, mode8)
    status, out, _ = run_main(system_post, tmp_path, monkeypatch, capsys)
    found = figures(out)
    assert status == 0
    assert found["error_lsb"] == pytest.approx(worst, rel=1e-4)


def test_system_half_gain_reads_negative(tmp_path, monkeypatch, capsys):
    system_run(tmp_path, mode10={"gain": 0.5})
    _, out, _ = run_main(system_post, tmp_path, monkeypatch, capsys)
    found = figures(out)
    assert found["error10_outp_lsb"] == pytest.approx(-511.5, rel=1e-4)
    assert found["error10_outn_lsb"] == pytest.approx(-511.5, rel=1e-4)
    assert "# mode 10 worst outp error at code 1023" in out
    assert "# mode 10 worst outn error at code 0" in out


@pytest.mark.parametrize("drift, worst", [(30.0, 30.0), (-40.0, 40.0)])
def test_system_vbp_drift(tmp_path, monkeypatch, capsys, drift, worst):
    system_run(tmp_path, mode10={"vbp_drift": {447: drift}})
    status, out, _ = run_main(system_post, tmp_path, monkeypatch, capsys)
    found = figures(out)
    assert status == 0
    assert found["vbp_drift10_uv"] == pytest.approx(drift, abs=0.01)
    assert found["vbp_drift8_uv"] == pytest.approx(0.0, abs=0.01)
    assert found["vbp_drift_uv"] == pytest.approx(worst, abs=0.01)
    assert "# mode 10 largest vbp drift at code 447" in out
    assert "# mode 10 vbp 520.000 mV at the operating point" in out


@pytest.mark.parametrize("drift10, drift8, worst", [
    ({149: 12.0, 579: -20.0}, {42: 15.0}, 20.0),
    ({149: -20.0, 579: 12.0}, {42: 26.0}, 26.0),
])
def test_system_vbp_drift_worst_either_way(tmp_path, monkeypatch, capsys, drift10, drift8, worst):
    system_run(tmp_path, mode10={"vbp_drift": drift10}, mode8={"vbp_drift": drift8})
    status, out, _ = run_main(system_post, tmp_path, monkeypatch, capsys)
    found = figures(out)
    assert status == 0
    assert found["vbp_drift10_uv"] == pytest.approx(-20.0, abs=0.01)
    assert found["vbp_drift8_uv"] == pytest.approx(drift8[42], abs=0.01)
    assert found["vbp_drift_uv"] == pytest.approx(worst, abs=0.01)


@pytest.mark.parametrize("ramp10, ramp8", [(0.0, 60.0), (-60.0, 0.0)])
def test_system_vbp_moving_at_the_end_fails(tmp_path, monkeypatch, capsys, ramp10, ramp8):
    # 60 uV a microsecond moves vbp 6 uV further from its operating point over the last 100 ns
    system_run(tmp_path, mode10={"vbp_ramp_uv_per_us": ramp10}, mode8={"vbp_ramp_uv_per_us": ramp8})
    status, out, err = run_main(system_post, tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "vbp still moves away from its operating point at the end of the run" in err
    assert f"system{10 if ramp10 else 8}.txt" in err
    assert "vbp_drift_uv" not in out


def test_system_vbp_kick_within_each_code_is_accepted(tmp_path, monkeypatch, capsys):
    # A 100 uV kick at every code step that decays with 50 ns is back within
    # 0.1 uV by each code's window, so the end does not move
    system_run(tmp_path)
    path = tmp_path / "system10.txt"
    time, vectors = waveform.read_wrdata(path)
    for index in range(1, 8):
        edge = 100e-9 + index * 200e-9
        after = time >= edge
        vectors["v(xdut.xcore.vbp)"][after] += 100e-6 * np.exp(-(time[after] - edge) / 50e-9)
    write_wrdata(path, time, vectors)
    status, out, _ = run_main(system_post, tmp_path, monkeypatch, capsys)
    found = figures(out)
    assert status == 0
    assert found["vbp_end_move10_uv"] < 0.0


def test_system_vbp_large_kick_decaying_at_the_end_is_accepted(tmp_path, monkeypatch, capsys):
    # A 100 uV kick at the last step that decays with 85 ns is still 12 uV off
    # in the last window, but it is on its way back
    system_run(tmp_path)
    path = tmp_path / "system10.txt"
    time, vectors = waveform.read_wrdata(path)
    edge = 100e-9 + 7 * 200e-9
    after = time >= edge
    vectors["v(xdut.xcore.vbp)"][after] += 100e-6 * np.exp(-(time[after] - edge) / 85e-9)
    write_wrdata(path, time, vectors)
    status, out, _ = run_main(system_post, tmp_path, monkeypatch, capsys)
    found = figures(out)
    assert status == 0
    assert found["vbp_end_move10_uv"] < -5.0
    assert found["vbp_drift10_uv"] > 5.0


def test_system_vbp_slow_ramp_is_accepted(tmp_path, monkeypatch, capsys):
    system_run(tmp_path, mode8={"vbp_ramp_uv_per_us": 20.0})
    status, out, _ = run_main(system_post, tmp_path, monkeypatch, capsys)
    found = figures(out)
    assert status == 0
    assert found["vbp_end_move8_uv"] == pytest.approx(2.0, abs=0.05)
    assert found["vbp_end_move10_uv"] == pytest.approx(0.0, abs=0.01)


def test_system_file_without_vbp_fails(tmp_path, monkeypatch, capsys):
    system_run(tmp_path)
    path = tmp_path / "system8.txt"
    lines = [line.rsplit(" ", 1)[0] for line in path.read_text().splitlines()]
    path.write_text("\n".join(lines) + "\n")
    status, out, err = run_main(system_post, tmp_path, monkeypatch, capsys)
    assert status == 1
    assert str(path) in err
    assert "vbp_drift_uv" not in out


def test_system_missing_file_fails(tmp_path, monkeypatch, capsys):
    system_file(tmp_path / "system10.txt", 10)
    status, out, err = run_main(system_post, tmp_path, monkeypatch, capsys)
    assert status == 1
    assert f"{tmp_path / 'system8.txt'}: cannot read" in err
    assert "error_lsb" not in out


def test_system_garbled_file_fails(tmp_path, monkeypatch, capsys):
    system_run(tmp_path)
    garble(tmp_path / "system10.txt", 40)
    status, out, err = run_main(system_post, tmp_path, monkeypatch, capsys)
    assert status == 1
    assert f"{tmp_path / 'system10.txt'}:40: field 3 '7.1#3e-04' is not a number" in err
    assert "error_lsb" not in out


def test_system_file_without_replica_fails(tmp_path):
    path = tmp_path / "s.txt"
    path.write_text("time v(outp) v(outn) i(vdd) v(clk)\n0 1 2 3 4\n")
    with pytest.raises(waveform.WaveformError, match=f"{path}:1: header names"):
        system_post.analyse(path, 10, VDD)


def test_system_short_run_fails(tmp_path, monkeypatch, capsys):
    system_run(tmp_path)
    path = tmp_path / "system8.txt"
    path.write_text("".join(path.read_text().splitlines(True)[:1000]))
    status, out, err = run_main(system_post, tmp_path, monkeypatch, capsys)
    assert status == 1
    assert f"{path}: no samples between" in err


def test_system_dead_replica_fails(tmp_path):
    path = system_file(tmp_path / "s.txt", 10)
    time, vectors = waveform.read_wrdata(path)
    vectors["v(replica)"][:] = 0.0
    write_wrdata(path, time, vectors)
    with pytest.raises(waveform.WaveformError, match=f"{path}: replica voltage 0 V is not positive"):
        system_post.analyse(path, 10, VDD)


# Settling bench

TAU = 10e-9
SETTLING_LEVELS = {10: [15, 16, 15, 511, 512, 511, 1007, 1008, 1007], 8: [127, 128, 127, 127]}


def settling_file(path, mode, slow_index=None, slow_tau=TAU, bump_cell=None, bump_index=4, bump_v=0.0,
                  gain=1.0, swap=False, invert=False, flat=False, missing_index=None):
    time = np.arange(0, 1900e-9 if mode == 10 else 700e-9, 0.1e-9)
    lsb_v = gain * LSB_V
    full = 1023 if mode == 10 else 255
    levels = [full - level if invert else level for level in SETTLING_LEVELS[mode]]
    if missing_index is not None:
        levels[missing_index] = levels[missing_index - 1]
    columns = {name: np.zeros_like(time) for name in settling_post.PROBES}
    columns["v(clk)"] = clock(time)
    columns["v(replica)"] = np.full_like(time, REPLICA_V)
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
    if swap:
        columns["v(outp)"], columns["v(outn)"] = columns["v(outn)"], columns["v(outp)"]
    if flat:
        columns["v(outp)"][:] = columns["v(outp)"][0]
    if bump_cell is not None:
        edge = 100e-9 + bump_index * 200e-9
        inside = (time >= edge + 1e-9) & (time <= edge + 3e-9)
        columns[f"v(xdut.xcore.src_{bump_cell})"][inside] += bump_v
    return write_wrdata(path, time, columns)


def settling_run(directory, mode10=None, mode8=None):
    settling_file(directory / "settling10.txt", 10, **(mode10 or {}))
    settling_file(directory / "settling8.txt", 8, **(mode8 or {}))


def test_settling_time_of_an_rc_step(tmp_path):
    _, found, wrong = settling_post.analyse(settling_file(tmp_path / "s.txt", 10), 10, VDD)
    # every measured carry ends 1 LSB from where it started
    expected = TAU * math.log(1 / 0.5)
    worst = max(settle for settle, _, _, _ in found)
    assert wrong == []
    assert worst == pytest.approx(expected, rel=0.02)


def test_slow_carry_is_the_worst(tmp_path):
    _, found, _ = settling_post.analyse(settling_file(tmp_path / "s.txt", 10, slow_index=5, slow_tau=25e-9), 10, VDD)
    worst = max(found)
    assert (worst[2], worst[3]) == (512, 511)
    assert worst[0] == pytest.approx(25e-9 * math.log(2), rel=0.03)


def test_cascode_excursion(tmp_path):
    _, found, _ = settling_post.analyse(settling_file(tmp_path / "s.txt", 10, bump_cell=31, bump_v=0.02), 10, VDD)
    excursions = {(start, end): excursion for _, excursion, start, end in found}
    assert excursions[(511, 512)] == pytest.approx(0.02, rel=1e-6)
    assert excursions[(15, 16)] == pytest.approx(0.0, abs=1e-12)


def test_8bit_carries(tmp_path):
    resistance, found, wrong = settling_post.analyse(settling_file(tmp_path / "s.txt", 8), 8, VDD)
    assert resistance == pytest.approx(TERMINATION)
    assert len(found) == 2 and wrong == []


@pytest.mark.parametrize("mode10, mode8, label, tau", [
    ({"slow_index": 1, "slow_tau": 25e-9}, {"slow_index": 2, "slow_tau": 15e-9}, "10-bit 15 to 16", 25e-9),
    ({"slow_index": 1, "slow_tau": 15e-9}, {"slow_index": 2, "slow_tau": 25e-9}, "8-bit 128 to 127", 25e-9),
])
def test_settling_worst_carry_first_and_last(tmp_path, monkeypatch, capsys, mode10, mode8, label, tau):
    settling_run(tmp_path, mode10, mode8)
    status, out, _ = run_main(settling_post, tmp_path, monkeypatch, capsys)
    found = figures(out)
    assert status == 0
    assert found["settle_ns"] == pytest.approx(tau * math.log(2) * 1e9, rel=0.03)
    assert f"# worst settling at {label}," in out


@pytest.mark.parametrize("mode10, mode8, label, bump", [
    ({"bump_cell": 0, "bump_index": 1, "bump_v": 0.03}, {"bump_cell": 7, "bump_index": 2, "bump_v": 0.01},
     "10-bit 15 to 16", 0.03),
    ({"bump_cell": 0, "bump_index": 1, "bump_v": 0.01}, {"bump_cell": 7, "bump_index": 2, "bump_v": 0.03},
     "8-bit 128 to 127", 0.03),
])
def test_settling_worst_excursion_first_and_last(tmp_path, monkeypatch, capsys, mode10, mode8, label, bump):
    settling_run(tmp_path, mode10, mode8)
    status, out, _ = run_main(settling_post, tmp_path, monkeypatch, capsys)
    found = figures(out)
    assert status == 0
    assert found["cascode_excursion_mv"] == pytest.approx(bump * 1e3, rel=1e-6)
    assert f"worst cascode excursion at {label}" in out


@pytest.mark.parametrize("mode10, mode8, message", [
    ({"swap": True}, None, "# mode 10 15 to 16: v(outp) stepped -1.000 LSB, expected +1.000 LSB"),
    (None, {"invert": True}, "# mode 8 127 to 128: v(outp) stepped -1.000 LSB, expected +1.000 LSB"),
    ({"gain": 0.5}, None, "# mode 10 511 to 512: v(outn) stepped -0.500 LSB, expected -1.000 LSB"),
    (None, {"gain": 2.0}, "# mode 8 128 to 127: v(outp) stepped -2.000 LSB, expected -1.000 LSB"),
    ({"flat": True}, None, "# mode 10 1008 to 1007: v(outp) stepped +0.000 LSB, expected -1.000 LSB"),
    ({"missing_index": 4}, None, "# mode 10 511 to 512: v(outp) stepped +0.000 LSB, expected +1.000 LSB"),
])
def test_settling_wrong_step_fails(tmp_path, monkeypatch, capsys, mode10, mode8, message):
    settling_run(tmp_path, mode10, mode8)
    status, out, err = run_main(settling_post, tmp_path, monkeypatch, capsys)
    assert status == 1
    assert message in out
    assert "did not make the step" in err
    assert "settle_ns" not in out


def test_settling_missing_file_fails(tmp_path, monkeypatch, capsys):
    settling_file(tmp_path / "settling10.txt", 10)
    status, out, err = run_main(settling_post, tmp_path, monkeypatch, capsys)
    assert status == 1
    assert f"{tmp_path / 'settling8.txt'}: cannot read" in err
    assert "settle_ns" not in out


def test_settling_garbled_file_fails(tmp_path, monkeypatch, capsys):
    settling_run(tmp_path)
    garble(tmp_path / "settling8.txt", 123)
    status, out, err = run_main(settling_post, tmp_path, monkeypatch, capsys)
    assert status == 1
    assert f"{tmp_path / 'settling8.txt'}:123: field 3 '7.1#3e-04' is not a number" in err
    assert "settle_ns" not in out


def test_settling_short_run_fails(tmp_path, monkeypatch, capsys):
    settling_run(tmp_path)
    path = tmp_path / "settling10.txt"
    path.write_text("".join(path.read_text().splitlines(True)[:12000]))
    status, out, err = run_main(settling_post, tmp_path, monkeypatch, capsys)
    assert status == 1
    assert f"{path}: " in err
    assert "settle_ns" not in out


# Mode-change bench

MODE_EDGE = 300.5e-9


def modechange_file(path, rising, tau=0.5e-6, bump=0.005, iref_bump=-20e-6, gain=1.0, swap=False, flat=False,
                    tail_lsb=0.0, tail_tau=50e-6, ramp_lsb_per_us=0.0):
    time = np.arange(0, 6.3e-6, 2e-9)
    lsb_v = gain * LSB_V
    after = time >= MODE_EDGE
    settle = np.exp(-(time[after] - MODE_EDGE) / tau)
    if rising:
        outp = np.full_like(time, 255 * lsb_v)
        outp[after] = (1023 * lsb_v - 768 * lsb_v * settle
                       - tail_lsb * lsb_v * np.exp(-(time[after] - MODE_EDGE) / tail_tau)
                       + ramp_lsb_per_us * lsb_v * (time[after] - time[-1]) * 1e6)
        outn = np.zeros_like(time)
    else:
        outp = np.full_like(time, 255 * lsb_v)
        outp[after] = 255 * lsb_v - 20 * lsb_v * settle
        outn = np.full_like(time, 768 * lsb_v)
        outn[after] = 768 * lsb_v * settle
    if swap:
        outp, outn = outn, outp
    if flat:
        outp[:] = outp[0]
        outn[:] = outn[0]
    mode = np.where(after, VDD, 0.0) if rising else np.where(after, 0.0, VDD)
    core = np.full_like(time, 0.68)
    core[(time > MODE_EDGE) & (time < MODE_EDGE + 50e-9)] += bump
    iref = np.full_like(time, 0.85)
    iref[(time > MODE_EDGE) & (time < MODE_EDGE + 400e-9)] += iref_bump
    return write_wrdata(path, time, {"v(outp)": outp, "v(outn)": outn, "v(mode)": mode,
                                     "v(replica)": np.full_like(time, REPLICA_V),
                                     "v(xdut.xcore.vbc_core)": core, "v(xdut.xcore.vbp)": np.full_like(time, 0.6),
                                     "v(iref)": iref})


def modechange_run(directory, up=None, down=None):
    modechange_file(directory / "modechange_up.txt", True, **(up or {}))
    modechange_file(directory / "modechange_down.txt", False, **(down or {}))


def test_mode_change_recovery_and_step(tmp_path):
    result = modechange_post.analyse(modechange_file(tmp_path / "up.txt", True), "up", VDD)
    assert result["wrong"] == []
    assert result["recovery"] == pytest.approx(0.5e-6 * math.log(768 / 0.5), rel=0.02)
    assert result["step"] == pytest.approx(0.005, rel=1e-6)


def test_mode_change_judged_against_ideal_level(tmp_path):
    # A 0.3 us recovery followed by 2 LSB that decay over 50 us: outp ends
    # about 1.8 LSB short, which the run's own last window would hide.
    path = modechange_file(tmp_path / "up.txt", True, tau=0.3e-6, tail_lsb=2.0)
    with pytest.raises(waveform.WaveformError, match="does not settle within"):
        modechange_post.analyse(path, "up", VDD)


def test_mode_change_slow_tail_fails_through_main(tmp_path, monkeypatch, capsys):
    modechange_run(tmp_path, {"tau": 0.3e-6, "tail_lsb": 2.0})
    status, out, err = run_main(modechange_post, tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "recovery_us" not in out
    assert "modechange_up.txt" in err


@pytest.mark.parametrize("up, down", [({"ramp_lsb_per_us": 0.3}, None), (None, {"ramp_lsb_per_us": -0.3})])
def test_mode_change_moving_end_fails_through_main(tmp_path, monkeypatch, capsys, up, down):
    # Within 0.5 LSB of the ideal level at the end, but still moving 0.3 LSB a microsecond
    if down:
        modechange_run(tmp_path, None, None)
        path = tmp_path / "modechange_down.txt"
        time, vectors = waveform.read_wrdata(path)
        after = time >= MODE_EDGE
        vectors["v(outp)"][after] += down["ramp_lsb_per_us"] * LSB_V * (time[after] - time[-1]) * 1e6
        write_wrdata(path, time, vectors)
    else:
        modechange_run(tmp_path, up, None)
    status, out, err = run_main(modechange_post, tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "outp still moves at the end of the run" in err
    assert "recovery_us" not in out


def test_mode_change_small_end_error_is_reported(tmp_path):
    # 0.3 LSB short at the end, settled: within the band, and the error is printed signed
    path = modechange_file(tmp_path / "up.txt", True, tail_lsb=0.3, tail_tau=1.0)
    result = modechange_post.analyse(path, "up", VDD)
    assert result["end_error"] == pytest.approx(-0.3, abs=0.01)
    assert result["recovery"] == pytest.approx(0.5e-6 * math.log(768 / 0.2), rel=0.03)


@pytest.mark.parametrize("up_over, down_over", [(300.0, 40.0), (40.0, 300.0)])
def test_mode_change_peak_either_way(tmp_path, monkeypatch, capsys, up_over, down_over):
    # An overshoot spike 100 ns after the change on top of the recovery
    modechange_run(tmp_path)
    for name, over, level in (("up", up_over, 1023), ("down", down_over, 255)):
        path = tmp_path / f"modechange_{name}.txt"
        time, vectors = waveform.read_wrdata(path)
        spike = (time >= MODE_EDGE + 100e-9) & (time < MODE_EDGE + 110e-9)
        vectors["v(outp)"][spike] = (level + over) * LSB_V
        write_wrdata(path, time, vectors)
    status, out, _ = run_main(modechange_post, tmp_path, monkeypatch, capsys)
    found = figures(out)
    assert status == 0
    assert found["peak_up_lsb"] == pytest.approx(1023 + up_over, rel=1e-3)
    assert found["overshoot_up_lsb"] == pytest.approx(up_over, rel=1e-3)
    assert found["peak_down_lsb"] == pytest.approx(255 + down_over, rel=1e-3)
    assert found["overshoot_down_lsb"] == pytest.approx(down_over, rel=1e-3)
    assert found["peak_lsb"] == pytest.approx(max(1023 + up_over, 255 + down_over), rel=1e-3)


def test_mode_change_down_dip(tmp_path):
    result = modechange_post.analyse(modechange_file(tmp_path / "down.txt", False), "down", VDD)
    assert result["dip"] == pytest.approx(20.0, rel=0.02)
    assert result["recovery"] == pytest.approx(0.5e-6 * math.log(20 / 0.5), rel=0.03)


@pytest.mark.parametrize("up_tau, down_tau, expected", [
    (0.5e-6, 0.4e-6, 0.5e-6 * math.log(768 / 0.5)),
    (0.2e-6, 0.9e-6, 0.9e-6 * math.log(20 / 0.5)),
])
def test_mode_change_worst_recovery_either_way(tmp_path, monkeypatch, capsys, up_tau, down_tau, expected):
    modechange_run(tmp_path, {"tau": up_tau}, {"tau": down_tau})
    status, out, _ = run_main(modechange_post, tmp_path, monkeypatch, capsys)
    found = figures(out)
    assert status == 0
    assert found["recovery_us"] == pytest.approx(expected * 1e6, rel=0.03)
    assert found["recovery_up_us"] == pytest.approx(up_tau * math.log(768 / 0.5) * 1e6, rel=0.03)
    assert found["recovery_down_us"] == pytest.approx(down_tau * math.log(20 / 0.5) * 1e6, rel=0.03)


@pytest.mark.parametrize("up_bump, down_bump", [(0.008, 0.003), (0.003, 0.008)])
def test_mode_change_worst_core_step_either_way(tmp_path, monkeypatch, capsys, up_bump, down_bump):
    modechange_run(tmp_path, {"bump": up_bump}, {"bump": down_bump})
    status, out, _ = run_main(modechange_post, tmp_path, monkeypatch, capsys)
    found = figures(out)
    assert status == 0
    assert found["vbc_core_step_mv"] == pytest.approx(8.0, rel=1e-6)
    assert found["vbc_core_up_mv"] == pytest.approx(up_bump * 1e3, rel=1e-6)
    assert found["vbc_core_down_mv"] == pytest.approx(down_bump * 1e3, rel=1e-6)


def test_mode_change_iref_step(tmp_path):
    result = modechange_post.analyse(modechange_file(tmp_path / "up.txt", True, iref_bump=-0.3e-3), "up", VDD)
    assert result["iref_step"] == pytest.approx(0.3e-3, rel=1e-6)
    assert result["step"] == pytest.approx(0.005, rel=1e-6)


@pytest.mark.parametrize("up_bump, down_bump", [(-0.4e-3, 0.1e-3), (0.1e-3, -0.4e-3)])
def test_mode_change_worst_iref_step_either_way(tmp_path, monkeypatch, capsys, up_bump, down_bump):
    modechange_run(tmp_path, {"iref_bump": up_bump}, {"iref_bump": down_bump})
    status, out, _ = run_main(modechange_post, tmp_path, monkeypatch, capsys)
    found = figures(out)
    assert status == 0
    assert found["iref_step_mv"] == pytest.approx(0.4, rel=1e-4)
    assert found["iref_up_mv"] == pytest.approx(abs(up_bump) * 1e3, rel=1e-4)
    assert found["iref_down_mv"] == pytest.approx(abs(down_bump) * 1e3, rel=1e-4)
    assert found["vbc_core_step_mv"] == pytest.approx(5.0, rel=1e-6)


def test_mode_change_without_iref_fails(tmp_path, monkeypatch, capsys):
    modechange_run(tmp_path)
    path = tmp_path / "modechange_down.txt"
    time, vectors = waveform.read_wrdata(path)
    del vectors["v(iref)"]
    write_wrdata(path, time, vectors)
    status, out, err = run_main(modechange_post, tmp_path, monkeypatch, capsys)
    assert status == 1
    assert f"{path}:1: header names" in err
    assert "iref_step_mv" not in out


@pytest.mark.parametrize("up, down, message", [
    ({"swap": True}, None, "# up: v(outp) before the mode change is 0.00 LSB, expected 255 LSB"),
    (None, {"swap": True}, "# down: v(outp) before the mode change is 768.00 LSB, expected 255 LSB"),
    ({"gain": 0.5}, None, "# up: v(outp) before the mode change is 127.50 LSB, expected 255 LSB"),
    (None, {"gain": 2.0}, "# down: v(outp) before the mode change is 510.00 LSB, expected 255 LSB"),
    ({"flat": True}, None, "# up: v(outp) at the end of the run is 255.00 LSB, expected 1023 LSB"),
    (None, {"flat": True}, "# down: v(outn) at the end of the run is 768.00 LSB, expected 0 LSB"),
])
def test_mode_change_wrong_level_fails(tmp_path, monkeypatch, capsys, up, down, message):
    modechange_run(tmp_path, up, down)
    status, out, err = run_main(modechange_post, tmp_path, monkeypatch, capsys)
    assert status == 1
    assert message in out
    assert "output level is wrong" in err
    assert "recovery_us" not in out


def test_mode_change_missing_file_fails(tmp_path, monkeypatch, capsys):
    modechange_file(tmp_path / "modechange_up.txt", True)
    status, out, err = run_main(modechange_post, tmp_path, monkeypatch, capsys)
    assert status == 1
    assert f"{tmp_path / 'modechange_down.txt'}: cannot read" in err
    assert "recovery_us" not in out


def test_mode_change_garbled_file_fails(tmp_path, monkeypatch, capsys):
    modechange_run(tmp_path)
    garble(tmp_path / "modechange_up.txt", 500)
    status, out, err = run_main(modechange_post, tmp_path, monkeypatch, capsys)
    assert status == 1
    assert f"{tmp_path / 'modechange_up.txt'}:500: field 3 '7.1#3e-04' is not a number" in err
    assert "recovery_us" not in out


def test_mode_change_without_mode_edge_fails(tmp_path):
    path = modechange_file(tmp_path / "up.txt", True)
    time, vectors = waveform.read_wrdata(path)
    vectors["v(mode)"][:] = 0.0
    write_wrdata(path, time, vectors)
    with pytest.raises(waveform.WaveformError, match=f"{path}: no rising crossing"):
        modechange_post.analyse(path, "up", VDD)
