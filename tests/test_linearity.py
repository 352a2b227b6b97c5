# Linearity from measured currents

import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import linearity

CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = Path(__file__).resolve().parent.parent / "tools" / "linearity.py"
LSB = 250e-9
ZERO = 0.4e-9


def line_of(path, text):
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if text in line:
            return number
    raise AssertionError(f"{text!r} not in {path}")


def write_records(path, mode, unary_lsb, binary_lsb, zero=ZERO):
    """Write a bench file from cell sizes given in LSB."""
    lines = [f"# mode {mode}", f"{mode} zero {zero:.9e}"]
    level = zero
    for number, size in enumerate(unary_lsb, start=1):
        level += size * LSB
        lines.append(f"{mode} u{number} {level:.9e}")
    for bit, size in enumerate(binary_lsb):
        lines.append(f"{mode} b{bit} {zero + size * LSB:.9e}")
    with open(path, "a") as stream:
        stream.write("\n".join(lines) + "\n")
    return path


def ideal_cells(mode):
    return [16.0] * linearity.UNARY_CELLS[mode], [1.0, 2.0, 4.0, 8.0]


def analyse(path, mode):
    return linearity.analyse(linearity.read_currents(path)[mode], mode)


def run_cli(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True)


def figures(stdout):
    found = {}
    for line in stdout.splitlines():
        if line.startswith("#"):
            continue
        name, value = line.split(" = ")
        found[name] = float(value)
    return found


# Reading

def test_ideal_file_reads_both_modes():
    records = linearity.read_currents(CASES / "linearity_ideal.txt")
    assert sorted(records) == [8, 10]
    assert len(records[10]) == 1 + 63 + 4
    assert len(records[8]) == 1 + 15 + 4
    assert records[10]["u1"] == pytest.approx(ZERO + 16 * LSB, rel=1e-6)


@pytest.mark.parametrize("case, text, message", [
    ("linearity_duplicate_label.txt", "8 u3 7.5", "duplicate label u3"),
    ("linearity_unknown_label.txt", "8 u16", "unknown label 'u16'"),
    ("linearity_bad_number.txt", "8 u9", "not a number"),
    ("linearity_not_finite.txt", "8 b2", "not finite"),
    ("linearity_field_count.txt", "8 u4", "found 2 fields"),
    ("linearity_bad_mode.txt", "12 u2", "neither 10 nor 8"),
])
def test_bad_record_names_file_and_line(case, text, message):
    path = CASES / case
    with pytest.raises(linearity.LinearityError) as caught:
        linearity.read_currents(path)
    assert f"{path}:{line_of(path, text)}:" in str(caught.value)
    assert message in str(caught.value)


def test_missing_label_names_file_and_label():
    path = CASES / "linearity_missing_label.txt"
    with pytest.raises(linearity.LinearityError, match=r"mode 8 lacks label\(s\) u7$") as caught:
        linearity.read_currents(path)
    assert str(path) in str(caught.value)


def test_file_without_records_fails():
    path = CASES / "linearity_no_records.txt"
    with pytest.raises(linearity.LinearityError, match="no records"):
        linearity.read_currents(path)


def test_missing_file_fails(tmp_path):
    path = tmp_path / "absent.txt"
    with pytest.raises(linearity.LinearityError, match="absent.txt: cannot read"):
        linearity.read_currents(path)


def test_ngspice_number_formats(tmp_path):
    unary, binary = ideal_cells(8)
    path = write_records(tmp_path / "formats.txt", 8, unary, binary)
    text = path.read_text().replace("8 b0 2.504000000e-07", "8 b0 2.504E-7  # trailing comment")
    text = text.replace("8 zero 4.000000000e-10", "8 zero .4e-9")
    path.write_text(text)
    records = linearity.read_currents(path)[8]
    assert records["b0"] == pytest.approx(250.4e-9)
    assert records["zero"] == pytest.approx(0.4e-9)


def test_underscore_number_is_rejected(tmp_path):
    unary, binary = ideal_cells(8)
    path = write_records(tmp_path / "underscore.txt", 8, unary, binary)
    path.write_text(re.sub(r"8 u5 2\.", "8 u5 2_", path.read_text()))
    with pytest.raises(linearity.LinearityError, match=r"underscore.txt:7: .*not a number"):
        linearity.read_currents(path)


# Cell currents and transfer curve

def test_cell_currents_are_steps():
    records = {"zero": 1.0, "b0": 2.5, "b1": 4.0, "b2": 7.0, "b3": 13.0}
    records.update({f"u{n}": 1.0 + n * 10.0 + (3.0 if n >= 4 else 0.0) for n in range(1, 16)})
    zero, unary, binary = linearity.cell_currents(records, 8)
    assert zero == 1.0
    assert unary[2] == pytest.approx(10.0)
    assert unary[3] == pytest.approx(13.0)
    assert unary[4] == pytest.approx(10.0)
    assert list(binary) == pytest.approx([1.5, 3.0, 6.0, 12.0])


def test_transfer_curve_sums_cells():
    unary = np.arange(1.0, 16.0) * 100.0
    binary = np.array([1.0, 2.0, 4.0, 8.0]) * 1.5
    curve = linearity.transfer_curve(0.25, unary, binary, 8)
    assert len(curve) == 256
    assert curve[0] == 0.25
    assert curve[0b1010] == pytest.approx(0.25 + 3.0 + 12.0)
    assert curve[3 * 16 + 1] == pytest.approx(0.25 + 100.0 + 200.0 + 300.0 + 1.5)
    assert curve[255] == pytest.approx(0.25 + unary.sum() + binary.sum())


def test_transfer_curve_rejects_wrong_cell_count():
    with pytest.raises(ValueError, match="mode 10 needs 63"):
        linearity.transfer_curve(0.0, np.ones(15), np.ones(4), 10)


# Endpoint INL and DNL

def test_ideal_file_is_linear():
    for mode in (10, 8):
        result = analyse(CASES / "linearity_ideal.txt", mode)
        assert result["lsb"] == pytest.approx(LSB, rel=1e-6)
        assert result["inl_worst"] < 1e-4
        assert result["dnl_worst"] < 1e-4


@pytest.mark.parametrize("excess, worst, other", [
    (2.0, 2 * 687 / 1025, -2 * 335 / 1025),
    (-2.0, -2 * 687 / 1021, 2 * 335 / 1021),
])
def test_bowed_cell_gives_known_inl(tmp_path, excess, worst, other):
    # Cell 20 switches on at code 336, so INL jumps there
    unary, binary = ideal_cells(10)
    unary[20] += excess
    result = analyse(write_records(tmp_path / "bowed.txt", 10, unary, binary), 10)
    full_scale = 1023 + excess
    assert result["lsb"] == pytest.approx(LSB * full_scale / 1023, rel=1e-9)
    assert result["inl"][336] == pytest.approx(worst, abs=1e-6)
    assert result["inl"][335] == pytest.approx(other, abs=1e-6)
    assert result["inl_code"] == 336
    assert result["inl_worst"] == pytest.approx(abs(result["inl"][336]), abs=1e-12)
    assert abs(result["inl"][335]) < result["inl_worst"]
    assert result["dnl_code"] == 336
    assert result["dnl_worst"] == pytest.approx(abs((1 + excess) * 1023 / full_scale - 1), abs=1e-6)


@pytest.mark.parametrize("short_cell, long_cell, short_by, long_by, code", [
    (4, 9, 1.5, 1.0, 80),
    (4, 9, 1.0, 1.5, 160),
])
def test_worst_dnl_sign_either_way(tmp_path, short_cell, long_cell, short_by, long_by, code):
    # The cells are sized so that the endpoints stay ideal
    unary, binary = ideal_cells(8)
    unary[short_cell] -= short_by
    unary[long_cell] += long_by
    unary[14] += short_by - long_by
    result = analyse(write_records(tmp_path / "dnl.txt", 8, unary, binary), 8)
    assert result["lsb"] == pytest.approx(LSB, rel=1e-9)
    assert result["dnl"][80] == pytest.approx(-short_by, abs=1e-6)
    assert result["dnl"][160] == pytest.approx(long_by, abs=1e-6)
    assert result["dnl_code"] == code
    assert result["dnl_worst"] == pytest.approx(max(short_by, long_by), abs=1e-6)


@pytest.mark.parametrize("negative, positive, code, worst", [
    (-0.75, 0.5, 48, 0.75),
    (-0.5, 0.75, 176, 0.75),
])
def test_worst_inl_sign_either_way(tmp_path, negative, positive, code, worst):
    # Cell 2 bends the curve down, cell 10 up, and cell 13 restores the end
    unary, binary = ideal_cells(8)
    unary[2] += negative
    unary[10] += positive - negative
    unary[13] -= positive
    result = analyse(write_records(tmp_path / "inl.txt", 8, unary, binary), 8)
    assert result["inl"][48] == pytest.approx(negative, abs=1e-6)
    assert result["inl"][176] == pytest.approx(positive, abs=1e-6)
    assert result["inl_code"] == code
    assert result["inl_worst"] == pytest.approx(worst, abs=1e-6)


def test_binary_weight_error_shows_in_codes(tmp_path):
    unary, binary = ideal_cells(8)
    binary[2] = 4.5
    result = analyse(write_records(tmp_path / "binary.txt", 8, unary, binary), 8)
    lsb = 255.5 / 255
    assert result["inl"][4] == pytest.approx(4.5 / lsb - 4, abs=1e-6)
    assert result["inl"][3] == pytest.approx(3 / lsb - 3, abs=1e-6)
    assert result["dnl"][4] == pytest.approx(1.5 / lsb - 1, abs=1e-6)
    assert result["dnl"][8] == pytest.approx((8 - 7.5) / lsb - 1, abs=1e-6)


def test_flat_curve_fails():
    with pytest.raises(linearity.LinearityError, match="full-scale"):
        linearity.endpoint_linearity(np.full(256, 1e-6))


# Command line

def test_cli_prints_figures_for_both_modes():
    result = run_cli(CASES / "linearity_ideal.txt")
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert sorted(found) == sorted(["inl10_lsb", "dnl10_lsb", "lsb10_na", "ifs10_ua",
                                    "inl8_lsb", "dnl8_lsb", "lsb8_na", "ifs8_ua"])
    assert found["lsb10_na"] == pytest.approx(250.0, abs=1e-3)
    assert found["ifs10_ua"] == pytest.approx(255.75 + ZERO * 1e6, abs=1e-3)
    assert found["ifs8_ua"] == pytest.approx(63.75 + ZERO * 1e6, abs=1e-3)
    assert found["lsb8_na"] == pytest.approx(250.0, abs=1e-3)
    assert found["inl10_lsb"] < 1e-3 and found["dnl8_lsb"] < 1e-3


def test_cli_prints_only_modes_present(tmp_path):
    unary, binary = ideal_cells(10)
    unary[20] += 2.0
    path = write_records(tmp_path / "ten.txt", 10, unary, binary)
    result = run_cli(path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert sorted(found) == ["dnl10_lsb", "ifs10_ua", "inl10_lsb", "lsb10_na"]
    assert found["ifs10_ua"] == pytest.approx((1025 * 250e-9 + ZERO) * 1e6, abs=1e-3)
    assert found["inl10_lsb"] == pytest.approx(2 * 687 / 1025, abs=1e-4)
    assert found["lsb10_na"] == pytest.approx(250.0 * 1025 / 1023, abs=1e-3)
    assert "worst INL at code 336" in result.stdout


@pytest.mark.parametrize("gain", [0.5, 2.0, -1.0])
def test_full_scale_follows_the_cell_currents(tmp_path, gain):
    unary, binary = ideal_cells(10)
    path = write_records(tmp_path / "scaled.txt", 10, [gain * size for size in unary],
                         [gain * size for size in binary], zero=0.0)
    result = run_cli(path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["ifs10_ua"] == pytest.approx(gain * 255.75, abs=1e-3)


def test_cli_writes_curve(tmp_path):
    out = tmp_path / "curve.csv"
    result = run_cli(CASES / "linearity_ideal.txt", "--curve", out)
    assert result.returncode == 0, result.stderr
    lines = out.read_text().splitlines()
    assert lines[0] == "mode,code,inl_lsb,dnl_lsb"
    assert len(lines) == 1 + 1024 + 256
    assert lines[1].startswith("10,0,") and lines[1].endswith(",")
    assert lines[-1].startswith("8,255,")


@pytest.mark.parametrize("case", ["linearity_bad_number.txt", "linearity_missing_label.txt",
                                  "linearity_no_records.txt"])
def test_cli_fails_on_bad_input(case):
    result = run_cli(CASES / case)
    assert result.returncode != 0
    assert case in result.stderr
    assert "inl" not in result.stdout
