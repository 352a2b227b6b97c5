# Slot map of the current-source array

import csv
import re
import subprocess
import sys
from fractions import Fraction
from pathlib import Path

import numpy as np
import pytest

import linearity
import slotmap

ROOT = Path(__file__).resolve().parent.parent
TOOLS = ROOT / "tools"
CASES = Path(__file__).resolve().parent / "cases"
TABLES = ["slotmap.csv", "binary_slot.csv"]


def table_rows(path):
    lines = path.read_text().splitlines()
    assert lines[0].startswith("#")
    return list(csv.DictReader(line for line in lines if not line.startswith("#")))


def line_of(path, text):
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if line.startswith(text):
            return number
    raise AssertionError(f"{text!r} not in {path}")


@pytest.fixture(scope="module")
def fresh_run(tmp_path_factory):
    out = tmp_path_factory.mktemp("slotmap")
    result = subprocess.run([sys.executable, str(TOOLS / "slotmap.py"), "--out", str(out)],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    return out, result.stdout


@pytest.fixture(scope="module")
def committed():
    sequence = slotmap.read_slotmap(TOOLS / "slotmap.csv")
    binary = slotmap.read_binary_slot(TOOLS / "binary_slot.csv")
    return sequence, binary, slotmap.Model(binary)


# Committed tables

@pytest.mark.parametrize("table", TABLES)
def test_table_says_it_is_generated(table):
    first = (TOOLS / table).read_text().splitlines()[0]
    assert first.startswith("#")
    assert "tools/slotmap.py" in first and "do not edit by hand" in first


def test_every_slot_used_once():
    rows = table_rows(TOOLS / "slotmap.csv")
    assert len(rows) == 64
    places = {(int(row["row"]), int(row["column"])) for row in rows}
    assert places == {(r, c) for r in range(8) for c in range(8)}
    assert [row["cell"] for row in rows] == [str(cell) for cell in range(63)] + ["binary"]
    binary = rows[-1]
    assert (binary["row"], binary["column"], binary["x"], binary["y"]) == ("4", "4", "0.5", "0.5")
    for row in rows:
        assert float(row["x"]) == int(row["column"]) - 3.5
        assert float(row["y"]) == int(row["row"]) - 3.5
        expected = "ext" if row["cell"] != "binary" and int(row["cell"]) >= 15 else "core"
        assert row["group"] == expected


def test_orbit_ids_follow_rotation():
    rows = table_rows(TOOLS / "slotmap.csv")
    orbit_of = {(float(row["x"]), float(row["y"])): row["orbit"] for row in rows}
    assert len(set(orbit_of.values())) == 16
    for (x, y), orbit in orbit_of.items():
        assert orbit_of[(-y, x)] == orbit


def test_core_moments_match_array():
    rows = [row for row in table_rows(TOOLS / "slotmap.csv") if row["group"] == "core"]
    assert len(rows) == 16
    points = [(Fraction(row["x"]), Fraction(row["y"])) for row in rows]
    count = len(points)
    assert sum(x for x, _ in points) == 0
    assert sum(y for _, y in points) == 0
    assert sum(x * x for x, _ in points) / count == Fraction(21, 4)
    assert sum(y * y for _, y in points) / count == Fraction(21, 4)
    assert sum(x * y for x, y in points) == 0


def test_core_is_four_whole_orbits():
    rows = [row for row in table_rows(TOOLS / "slotmap.csv") if row["group"] == "core"]
    points = {(float(row["x"]), float(row["y"])) for row in rows}
    for x, y in points:
        assert (-y, x) in points
    assert len({row["orbit"] for row in rows}) == 4
    assert (0.5, 0.5) in points


def test_ext_orbits_are_switched_whole():
    rows = table_rows(TOOLS / "slotmap.csv")[15:63]
    for start in range(0, 48, 4):
        assert len({row["orbit"] for row in rows[start:start + 4]}) == 1


def test_committed_map_passes_checks(committed):
    sequence, _, _ = committed
    slotmap.check_sequence(sequence)
    slotmap.check_core(sequence)


# Planted bad maps

def test_orbit_breaking_map_fails_moment_check(committed):
    # Swap cell 0 with the first outer cell at another radius
    sequence = list(committed[0])
    radius = slotmap.orbit_radius(slotmap.orbit_id(sequence[0]))
    other = next(cell for cell in range(15, 63)
                 if slotmap.orbit_radius(slotmap.orbit_id(sequence[cell])) != radius)
    sequence[0], sequence[other] = sequence[other], sequence[0]
    slotmap.check_sequence(sequence)
    with pytest.raises(slotmap.SlotMapError, match="8-bit group mean"):
        slotmap.check_core(sequence)


def test_raster_map_fails_moment_check():
    with pytest.raises(slotmap.SlotMapError, match="8-bit group mean"):
        slotmap.check_core(slotmap.raster_sequence())


def test_repeated_slot_fails_sequence_check(committed):
    sequence = list(committed[0])
    sequence[5] = sequence[4]
    with pytest.raises(slotmap.SlotMapError, match="repeated"):
        slotmap.check_sequence(sequence)


@pytest.mark.parametrize("case, start, message", [
    ("slotmap_repeated_slot.csv", "5,", "slot (4, 3) is already used"),
    ("slotmap_short_row.csv", "18,", "expected 7 fields, found 6"),
])
def test_bad_table_names_file_and_line(case, start, message):
    path = CASES / case
    with pytest.raises(slotmap.SlotMapError) as caught:
        slotmap.read_slotmap(path)
    assert f"{path}:{line_of(path, start)}: {message}" in str(caught.value)


def test_missing_table_fails(tmp_path):
    with pytest.raises(slotmap.SlotMapError, match="absent.csv: cannot read"):
        slotmap.read_slotmap(tmp_path / "absent.csv")


# Binary slot

def test_binary_slot_weights():
    rows = table_rows(TOOLS / "binary_slot.csv")
    assert [int(row["unit"]) for row in rows] == list(range(16))
    weights = [int(row["weight"]) for row in rows]
    assert sorted(weights) == [0, 1, 2, 2] + [4] * 4 + [8] * 8
    for row in rows:
        unit = int(row["unit"])
        assert (int(row["unit_row"]), int(row["unit_column"])) == divmod(unit, 8)


@pytest.mark.parametrize("weight", [8, 4, 2])
def test_binary_weight_is_common_centroid(weight):
    rows = table_rows(TOOLS / "binary_slot.csv")
    units = [row for row in rows if int(row["weight"]) == weight]
    assert sum(Fraction(2 * int(row["unit_column"]) - 7) for row in units) == 0
    assert sum(Fraction(2 * int(row["unit_row"]) - 1) for row in units) == 0
    by_unit = {int(row["unit"]): int(row["weight"]) for row in rows}
    for row in units:
        assert by_unit[15 - int(row["unit"])] == weight


def test_binary_one_and_dummy_share_a_mirror_pair():
    rows = table_rows(TOOLS / "binary_slot.csv")
    by_weight = {int(row["weight"]): int(row["unit"]) for row in rows
                 if int(row["weight"]) in (0, 1)}
    assert by_weight[0] == 15 - by_weight[1]
    assert int(rows[by_weight[1]]["unit_column"]) in (3, 4)


# Gradient INL

CASES_INL = [(mode, index, name) for mode in slotmap.MODES
             for index, (name, _, _) in enumerate(slotmap.GRADIENTS)]


@pytest.mark.parametrize("mode, index, name", CASES_INL,
                         ids=[f"{mode}bit-{name}" for mode, _, name in CASES_INL])
def test_gradient_inl_below_raster(committed, mode, index, name):
    sequence, _, model = committed
    chosen = model.inl(sequence, mode)[index]
    raster = model.inl(slotmap.raster_sequence(), mode)[index]
    print(f"{mode}-bit {name}: slot map {chosen:.4f} LSB, raster {raster:.4f} LSB")
    assert chosen < raster


def test_printed_table_matches_model(fresh_run, committed):
    _, stdout = fresh_run
    sequence, _, model = committed
    assert "1 % times f(x, y)" in stdout
    pattern = re.compile(r"^\s*(10|8)\s+(\S+)\s+\S+\s+([0-9.]+)\s+([0-9.]+)$")
    found = {}
    for line in stdout.splitlines():
        match = pattern.match(line)
        if match:
            found[int(match.group(1)), match.group(2)] = (float(match.group(3)),
                                                          float(match.group(4)))
    assert len(found) == len(CASES_INL)
    for mode, index, name in CASES_INL:
        chosen, raster = found[mode, name]
        assert chosen == pytest.approx(model.inl(sequence, mode)[index], abs=1e-4)
        assert raster == pytest.approx(model.inl(slotmap.raster_sequence(), mode)[index], abs=1e-4)


def test_model_matches_linearity(committed):
    sequence, binary, model = committed
    _, binary_currents = slotmap.gradient_weights(binary)
    for mode in slotmap.MODES:
        count = linearity.UNARY_CELLS[mode]
        fast = model.inl(sequence, mode)
        for index in range(len(slotmap.GRADIENTS)):
            unary = model.slot_currents[index, sequence[:count]]
            curve = linearity.transfer_curve(0.0, unary, binary_currents[index], mode)
            _, inl, _ = linearity.endpoint_linearity(curve)
            assert fast[index] == pytest.approx(linearity.worst(inl)[0], abs=1e-9)


@pytest.mark.parametrize("size, expected", [
    (16.5, 95.5 / 255.5),
    (15.5, 95.5 / 254.5),
])
def test_worst_inl_known_bow(size, expected):
    # Cell 3 switches on at code 64 in 8-bit mode
    cells = np.full((1, 15), 16.0)
    cells[0, 3] = size
    levels = slotmap.binary_levels(np.array([[1.0, 2.0, 4.0, 8.0]]))
    assert slotmap.worst_inl(cells, levels)[0] == pytest.approx(expected, abs=1e-12)


def test_gradient_weights_follow_unit_positions():
    binary = slotmap.read_binary_slot(TOOLS / "binary_slot.csv")
    slot_currents, binary_currents = slotmap.gradient_weights(binary)
    corner = slotmap.slot_index(7, 7)
    assert slot_currents[0, corner] == pytest.approx(16 * (1 + 0.01))
    assert slot_currents[4, corner] == pytest.approx(16 * (1 + 0.01))
    assert slot_currents[1, slotmap.slot_index(0, 5)] == pytest.approx(16 * (1 - 0.01))
    assert binary_currents[0, 3] == pytest.approx(8 * (1 + 0.01 * 0.5 / 3.5))
