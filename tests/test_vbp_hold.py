# Figures of the vbp hold bench on synthetic runs

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import vbp_hold_post  # noqa: E402

VBP = 0.5


def write_run(directory, loose=VBP, tight=VBP - 20e-6, rise=20e-6, tau=2e-6, end_loose=200e-6, end_tight=20e-6):
    for name, start, end in (("loose", loose, end_loose), ("tight", tight, end_tight)):
        time = np.linspace(0, end, 4001)
        step = rise if name == "loose" else 0.0
        vbp = start + step * (1 - np.exp(-time / tau))
        lines = ["time v(xcore.vbp) v(outp)"]
        lines += [f"{t:.12e} {v:.12e} {0.7:.12e}" for t, v in zip(time, vbp)]
        (directory / f"vbp_hold_{name}.txt").write_text("\n".join(lines) + "\n")


def run(directory, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(directory))
    status = vbp_hold_post.main()
    captured = capsys.readouterr()
    found = {}
    for line in captured.out.splitlines():
        if " = " in line and not line.startswith("#"):
            name, value = line.split(" = ")
            found[name] = float(value)
    return status, found, captured.err


def test_known_drift(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    status, found, _ = run(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert found["op_difference_uv"] == pytest.approx(20.0, abs=0.01)
    assert found["loose_drift_200us_uv"] == pytest.approx(20.0, abs=0.05)
    assert found["loose_drift_1us_uv"] == pytest.approx(20.0 * (1 - np.exp(-0.5)), rel=0.05)
    assert found["tight_drift_20us_uv"] == pytest.approx(0.0, abs=0.01)


def test_falling_drift_keeps_its_sign(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, rise=-8e-6, tight=VBP + 8e-6)
    status, found, _ = run(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert found["op_difference_uv"] == pytest.approx(-8.0, abs=0.01)
    assert found["loose_drift_200us_uv"] == pytest.approx(-8.0, abs=0.05)


def test_short_hold_fails(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, end_loose=100e-6)
    status, found, err = run(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "before 200.0 us" in err
    assert "vbp_hold_loose.txt" in err


def test_garbled_trace_fails(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    path = tmp_path / "vbp_hold_loose.txt"
    lines = path.read_text().splitlines()
    lines[9] = lines[9].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    status, found, err = run(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert f"{path}:10" in err


def test_missing_trace_fails(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    (tmp_path / "vbp_hold_tight.txt").unlink()
    status, found, err = run(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "vbp_hold_tight.txt" in err
