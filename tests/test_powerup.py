# Power-up figure

import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import powerup_post  # noqa: E402
import waveform  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.8


def line_of(path, text):
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if text in line:
            return number
    raise AssertionError(f"{text!r} not in {path}")


def test_cases_match_their_generator(tmp_path):
    generator = tmp_path / "powerup_cases.py"
    shutil.copy(CASES / "powerup_cases.py", generator)
    subprocess.run([sys.executable, str(generator)], check=True, capture_output=True)
    for fresh in sorted(tmp_path.glob("powerup_*.txt")):
        print(f"comparing {fresh.name}")
        assert fresh.read_text() == (CASES / fresh.name).read_text()
    assert len(list(tmp_path.glob("powerup_*.txt"))) == 7


def test_first_order_settling():
    # outp rises from 200 us with tau = 50 us. The 0.5 LSB band is 1/2046 of
    # full scale, so outp enters it at 200 + 50 x ln(2046) = 581.18 us, which
    # is 572.18 us after vdd passes 90 % at 9 us.
    result = powerup_post.analyse(CASES / "powerup_first_order.txt", VDD)
    assert result["supply"] == pytest.approx(9e-6, abs=1e-9)
    assert result["final"] == pytest.approx(1023 * 250e-9 * 2800.0, rel=1e-6)
    assert result["lsb"] == pytest.approx(700e-6, rel=1e-6)
    assert result["powerup"] == pytest.approx(200e-6 + 50e-6 * math.log(2046) - 9e-6, abs=0.2e-6)


@pytest.mark.parametrize("case", ["powerup_late_big_then_small.txt", "powerup_late_small_then_big.txt"])
def test_last_exit_from_the_band_counts(case):
    # Two pulses hold outp out of the band from 650 to 655 us and from 750 to
    # 755 us, one of 3 LSB and one of 0.8 LSB. outp is back inside before 760 us.
    result = powerup_post.analyse(CASES / case, VDD)
    assert 755e-6 - 9e-6 < result["powerup"] < 760e-6 - 9e-6


def test_unsettled_run_fails():
    path = CASES / "powerup_unsettled.txt"
    with pytest.raises(waveform.WaveformError) as caught:
        powerup_post.analyse(path, VDD)
    assert str(caught.value).startswith(f"{path}: outp still moves by")
    assert "too short" in str(caught.value)


def test_wrong_full_scale_fails():
    path = CASES / "powerup_eight_bit.txt"
    with pytest.raises(waveform.WaveformError, match="not near 10-bit full scale") as caught:
        powerup_post.analyse(path, VDD)
    assert str(path) in str(caught.value)


def test_supply_short_of_ninety_percent_fails():
    path = CASES / "powerup_low_supply.txt"
    with pytest.raises(waveform.WaveformError, match="no rising crossing of 1.62") as caught:
        powerup_post.analyse(path, VDD)
    assert str(path) in str(caught.value)


def test_missing_file_fails(tmp_path):
    path = tmp_path / "powerup.txt"
    with pytest.raises(waveform.WaveformError, match="cannot read") as caught:
        powerup_post.analyse(path, VDD)
    assert str(path) in str(caught.value)


def test_garbled_file_names_file_and_line():
    path = CASES / "powerup_garbled.txt"
    number = line_of(path, "#")
    assert number == 101
    with pytest.raises(waveform.WaveformError) as caught:
        powerup_post.analyse(path, VDD)
    assert f"{path}:{number}: field 2" in str(caught.value)


def test_main_prints_the_figure(tmp_path, monkeypatch, capsys):
    shutil.copy(CASES / "powerup_first_order.txt", tmp_path / "powerup.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert powerup_post.main() == 0
    figures = [line for line in capsys.readouterr().out.splitlines() if not line.startswith("#")]
    assert len(figures) == 1
    name, value = figures[0].split(" = ")
    assert name == "powerup_us"
    assert float(value) == pytest.approx(572.18, abs=0.2)


def test_main_fails_on_a_missing_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert powerup_post.main() == 1
    captured = capsys.readouterr()
    assert "powerup_us" not in captured.out
    assert str(tmp_path / "powerup.txt") in captured.err
