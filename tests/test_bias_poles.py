# Figures of the bias pole bench on synthetic sweeps

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import bias_poles_post  # noqa: E402
import waveform  # noqa: E402

FREQUENCY = np.logspace(0, 8, 321)


def single_pole(resistance, capacitance):
    return resistance / np.sqrt(1 + (2 * math.pi * FREQUENCY * resistance * capacitance) ** 2)


def write_sweep(path, vector, magnitude):
    lines = [f"frequency {vector}"] + [f"{f:.12e} {m:.12e}" for f, m in zip(FREQUENCY, magnitude)]
    path.write_text("\n".join(lines) + "\n")


def write_run(directory, iref=(620e3, 73e-12), vbp=(3.6e3, 53e-12)):
    write_sweep(directory / "bias_poles_iref.txt", "vm(iref)", single_pole(*iref))
    write_sweep(directory / "bias_poles_vbp.txt", "vm(xcore.vbp)", single_pole(*vbp))


def run(directory, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(directory))
    status = bias_poles_post.main()
    captured = capsys.readouterr()
    found = dict((name, float(value)) for name, value in
                 (line.split(" = ") for line in captured.out.splitlines() if " = " in line))
    return status, found, captured.err


def test_single_pole_known_answer():
    low, corner = bias_poles_post.first_pole(FREQUENCY, single_pole(3.6e3, 53e-12))
    assert low == pytest.approx(3.6e3, rel=1e-4)
    assert corner == pytest.approx(1 / (2 * math.pi * 3.6e3 * 53e-12), rel=0.005)


@pytest.mark.parametrize("iref, vbp", [((620e3, 73e-12), (3.6e3, 53e-12)), ((3.6e3, 53e-12), (620e3, 73e-12))])
def test_each_node_keeps_its_own_pole(tmp_path, monkeypatch, capsys, iref, vbp):
    write_run(tmp_path, iref, vbp)
    status, found, _ = run(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert found["iref_kohm"] == pytest.approx(iref[0] / 1e3, rel=1e-3)
    assert found["iref_tau_ns"] == pytest.approx(iref[0] * iref[1] * 1e9, rel=0.005)
    assert found["vbp_tau_ns"] == pytest.approx(vbp[0] * vbp[1] * 1e9, rel=0.005)
    assert found["vbp_pf"] == pytest.approx(vbp[1] * 1e12, rel=0.005)


def test_no_pole_in_sweep_fails():
    with pytest.raises(waveform.WaveformError, match="never falls 3 dB"):
        bias_poles_post.first_pole(FREQUENCY, np.full_like(FREQUENCY, 1e3))


def test_missing_sweep_fails(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    (tmp_path / "bias_poles_vbp.txt").unlink()
    status, found, err = run(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "bias_poles_vbp.txt" in err
    assert "vbp_tau_ns" not in found


def test_garbled_sweep_fails(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    path = tmp_path / "bias_poles_iref.txt"
    lines = path.read_text().splitlines()
    lines[7] = "1.5e+01 6.2e+0x5"
    path.write_text("\n".join(lines) + "\n")
    status, found, err = run(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert f"{path}:8" in err
