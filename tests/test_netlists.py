# Matrix and core netlist writer

import re
from pathlib import Path

import pytest

import netlists

ROOT = Path(__file__).resolve().parent.parent
SLOTMAP = ROOT / "tools" / "slotmap.csv"
CASES = Path(__file__).resolve().parent / "cases"

# ngspice corrupts a node named like a parameter on a call of more than about
# 98 ports, and signoff defines the parameter vdd.
PORT_LIMIT = 98


def subckt_ports(text, name):
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^\.subckt {name} (.*)$", joined, re.M)
    assert match, f"no .subckt {name}"
    return match.group(1).split()


def test_matrix_wires_each_cell_to_its_slot(tmp_path):
    cells, binary = netlists.read_slot_map(SLOTMAP)
    text = netlists.matrix_netlist(cells, binary, "map")
    for cell, (row, column, _) in cells.items():
        gate = "vbc_core" if cell < 15 else "vbc_gate"
        assert f"xs_{row}_{column} cell_{cell} {gate} vbp vdd ragscale_slot" in text
    assert f"xs_{binary[0]}_{binary[1]} bin_1 bin_2 bin_4 bin_8 vbc_core vbp vdd ragscale_binary_slot" in text
    assert len(subckt_ports(text, "ragscale_matrix")) <= PORT_LIMIT


def test_core_calls_match_their_definitions(tmp_path):
    cells, binary = netlists.read_slot_map(SLOTMAP)
    core = netlists.core_netlist(cells, binary, "map")
    matrix = netlists.matrix_netlist(cells, binary, "map")
    joined = re.sub(r"\n\+", " ", core)
    call = re.search(r"^xmatrix (.*) ragscale_matrix$", joined, re.M).group(1).split()
    assert len(call) == len(subckt_ports(matrix, "ragscale_matrix"))
    assert len(subckt_ports(core, "ragscale_core")) <= PORT_LIMIT
    assert joined.count("ragscale_driver\n") == 67
    assert joined.count("ragscale_switch\n") == 67


def test_extension_drivers_take_the_switch_enable():
    cells, binary = netlists.read_slot_map(SLOTMAP)
    core = netlists.core_netlist(cells, binary, "map")
    joined = re.sub(r"\n\+ ", " ", core)
    assert "xgate ext_on vbc_ext vbc_gate clamp_on switch_enable vdd vss ragscale_gate" in joined
    enables = {}
    for match in re.finditer(r"^xdriver_(b?\d+) \S+ \S+ \S+ (\S+) vdd vss ragscale_driver$", joined, re.M):
        enables[match.group(1)] = match.group(2)
    assert len(enables) == 67
    for cell in range(63):
        expected = "vdd" if cell < 15 else "switch_enable"
        assert enables[str(cell)] == expected, f"driver {cell} enable is {enables[str(cell)]}"
    for weight in (1, 2, 4, 8):
        assert enables[f"b{weight}"] == "vdd"
    assert "cw_switch_enable switch_enable vss 1.2e-13" in core


def test_wire_loads_follow_planned_length():
    cells, binary = netlists.read_slot_map(SLOTMAP)
    core = netlists.core_netlist(cells, binary, "map")
    # 100 um of driver input is 10 fF, and the far corner slot has the longest drain run
    assert "cw_in_0 unary_on_0 vss 1e-14" in core
    assert netlists.source_length_um(0, 0) == pytest.approx(20 + 19.6 * 3.5)
    assert netlists.source_length_um(7, 3) < netlists.source_length_um(0, 0)
    assert netlists.source_length_um(0, 3) == netlists.source_length_um(7, 3)


def write_map(tmp_path, rows):
    path = tmp_path / "map.csv"
    path.write_text("# test map\ncell,row,column,x,y,group,orbit\n" + "\n".join(rows) + "\n")
    return path


def raster_rows():
    rows = []
    cell = 0
    for row in range(8):
        for column in range(8):
            if (row, column) == (4, 4):
                continue
            rows.append(f"{cell},{row},{column},0,0,{'core' if cell < 15 else 'ext'},0")
            cell += 1
    rows.append("binary,4,4,0.5,0.5,core,0")
    return rows


def test_a_raster_map_is_read(tmp_path):
    cells, binary = netlists.read_slot_map(write_map(tmp_path, raster_rows()))
    assert binary == (4, 4)
    assert cells[0] == (0, 0, "core") and cells[62] == (7, 7, "ext")


@pytest.mark.parametrize("change, message", [
    (lambda rows: rows[:-2] + rows[-1:], "unary cells missing"),
    (lambda rows: rows[:-1], "no binary slot"),
    (lambda rows: [rows[1].replace("1,0,1", "1,0,0")] + rows[:1] + rows[2:], "used twice"),
    (lambda rows: [rows[0].replace("core", "ext")] + rows[1:], "group 'ext'"),
    (lambda rows: [rows[0].replace("0,0,0", "0,9,0", 1)] + rows[1:], "outside"),
    (lambda rows: [rows[0] + ",extra"] + rows[1:], ":3: 8 fields"),
    (lambda rows: [rows[0].replace("0,0,0", "zero,0,0", 1)] + rows[1:], "is not a number"),
])
def test_a_bad_map_fails_with_its_file(tmp_path, change, message):
    path = write_map(tmp_path, change(raster_rows()))
    with pytest.raises(netlists.SlotMapError, match=message) as error:
        netlists.read_slot_map(path)
    assert str(path) in str(error.value)


def test_a_missing_map_fails(tmp_path):
    with pytest.raises(netlists.SlotMapError, match="not found"):
        netlists.read_slot_map(tmp_path / "absent.csv")

