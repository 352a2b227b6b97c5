# Matrix layout against the slot map

import copy
import subprocess

import pytest

import extraction_check
import layout_map
from conftest import ROOT

GDS = ROOT / "build" / "layout" / "ragscale_matrix.gds"
EXTRACTED = ROOT / "build" / "extracted" / "ragscale_matrix.spice"
MATRIX_CONFIG = "signoff/ragscale_matrix.toml"
SLOT_MAP = ROOT / "tools" / "slotmap.csv"
BINARY_MAP = ROOT / "tools" / "binary_slot.csv"


@pytest.fixture(scope="module")
def drawn():
    # The layout is built by make layout, which make cells runs
    assert GDS.is_file(), f"{GDS} is missing; run make layout"
    print(f"reading {GDS}")
    matrix = layout_map.read_layout(GDS)
    slots, binary = layout_map.read_maps(SLOT_MAP, BINARY_MAP)
    return matrix, slots, binary


def swapped(matrix, first, second):
    changed = copy.deepcopy(matrix)
    changed.outputs[first], changed.outputs[second] = changed.outputs[second], changed.outputs[first]
    return changed


def test_layout_follows_slot_map(drawn):
    matrix, slots, binary = drawn
    problems, found, shape = layout_map.compare(matrix, slots, binary)
    print(f"slot pitch {shape['pitch']}, unit pitch {shape['unit']}")
    for mode, values in found.items():
        print(f"{mode}-bit mode moments: {values}")
    for problem in problems:
        print(problem)
    assert problems == [], f"{len(problems)} problems, first: {problems[0]}"


def test_unit_counts(drawn):
    matrix, _, _ = drawn
    for k in range(layout_map.UNARY_CELLS):
        assert len(matrix.outputs[f"cell_{k}"]) == 16
    for weight in layout_map.BINARY_WEIGHTS:
        assert len(matrix.outputs[f"bin_{weight}"]) == weight
    assert len(matrix.dummies) == layout_map.RING_DUMMIES + 1
    assert len(matrix.cascodes) == 67


def test_both_modes_cancel_gradients(drawn):
    # Centroids sit within 0.01 pitch of the centre, and the 8-bit second moments
    # within 0.5 % of the 10-bit ones
    matrix, slots, binary = drawn
    _, found, _ = layout_map.compare(matrix, slots, binary)
    for mode in (10, 8):
        assert abs(found[mode]["x"]) < 0.01 and abs(found[mode]["y"]) < 0.01
        assert abs(found[mode]["xy"]) < 0.01
    for key in ("xx", "yy"):
        assert found[8][key] == pytest.approx(found[10][key], rel=0.005)


@pytest.mark.parametrize("first, second", [("cell_3", "cell_17"), ("cell_17", "cell_3"),
                                           ("cell_0", "cell_1")])
def test_swapped_slots_are_caught(drawn, first, second):
    matrix, slots, binary = drawn
    problems, _, _ = layout_map.compare(swapped(matrix, first, second), slots, binary)
    print("\n".join(problems))
    named = {problem.split(":")[0] for problem in problems}
    assert {first, second} <= named


def test_core_and_extension_swap_moves_8bit_moments(drawn):
    matrix, slots, binary = drawn
    problems, _, _ = layout_map.compare(swapped(matrix, "cell_3", "cell_40"), slots, binary)
    assert any(problem.startswith("8-bit mode: moment") for problem in problems)
    assert not any(problem.startswith("10-bit mode") for problem in problems)


def test_binary_weights_swapped_are_caught(drawn):
    matrix, slots, binary = drawn
    changed = copy.deepcopy(matrix)
    changed.outputs["bin_4"].append(changed.outputs["bin_8"].pop())
    problems, _, _ = layout_map.compare(changed, slots, binary)
    assert any(problem.startswith("bin_8:") for problem in problems)
    assert any(problem.startswith("bin_4:") for problem in problems)


def test_missing_cell_fails(drawn):
    matrix, slots, binary = drawn
    changed = copy.deepcopy(matrix)
    del changed.outputs["cell_5"]
    with pytest.raises(layout_map.LayoutError, match="cell_5"):
        layout_map.compare(changed, slots, binary)


def test_missing_layout_fails(tmp_path):
    with pytest.raises(layout_map.LayoutError, match="not found"):
        layout_map.read_layout(tmp_path / "absent.gds")


def test_garbled_layout_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a stream file\n" * 10)
    with pytest.raises(layout_map.LayoutError):
        layout_map.read_layout(garbled)


def test_main_reports_swap(drawn, tmp_path, capsys):
    # A slot map with two cells exchanged must fail against the drawn layout
    lines = SLOT_MAP.read_text().splitlines()
    records = {line.split(",")[0]: index for index, line in enumerate(lines) if line[:1].isdigit()}
    first, second = lines[records["3"]].split(","), lines[records["17"]].split(",")
    first[1:3], second[1:3] = second[1:3], first[1:3]
    lines[records["3"]], lines[records["17"]] = ",".join(first), ",".join(second)
    changed = tmp_path / "slotmap.csv"
    changed.write_text("\n".join(lines) + "\n")
    assert layout_map.main([str(GDS), "--slot-map", str(changed), "--binary-map", str(BINARY_MAP)]) == 1
    assert "cell_3: units not at slot" in capsys.readouterr().err
    assert layout_map.main([str(GDS), "--slot-map", str(SLOT_MAP), "--binary-map", str(BINARY_MAP)]) == 0


# Extracted matrix: floating metal and bias coupling

@pytest.fixture(scope="module")
def extracted():
    # Extract again when the netlist is missing or older than the layout
    assert GDS.is_file(), f"{GDS} is missing; run make layout"
    if not EXTRACTED.is_file() or EXTRACTED.stat().st_mtime < GDS.stat().st_mtime:
        print(f"extracting {GDS} with signoff extract {MATRIX_CONFIG}")
        try:
            result = subprocess.run(["signoff", "extract", MATRIX_CONFIG], cwd=ROOT,
                                    capture_output=True, text=True)
        except OSError as error:
            pytest.fail(f"signoff extract cannot run: {error}")
        print(result.stdout + result.stderr)
        if result.returncode != 0:
            pytest.fail(f"signoff extract {MATRIX_CONFIG} failed (exit {result.returncode})")
        if not EXTRACTED.is_file() or EXTRACTED.stat().st_mtime < GDS.stat().st_mtime:
            pytest.fail(f"signoff extract wrote no fresh {EXTRACTED}")
    print(f"reading {EXTRACTED}")
    netlist = extraction_check.read_netlist(EXTRACTED)
    problems, pairs, floating = extraction_check.check(netlist)
    return netlist, problems, pairs, floating


def test_extracted_matrix_has_no_floating_net(extracted):
    _, problems, _, floating = extracted
    print(f"{len(floating)} floating nets")
    assert floating == [], f"floating nets: {', '.join(floating[:5])}"
    assert not [problem for problem in problems if "floating" in problem]


def test_extracted_matrix_has_no_loose_net(extracted):
    _, problems, _, _ = extracted
    loose = [problem for problem in problems if "reaches neither" in problem]
    print("\n".join(loose))
    assert loose == []


def test_extracted_gate_lines_apart(extracted):
    _, problems, pairs, _ = extracted
    coupling = pairs.get(("vbc_core", "vbc_gate"), 0.0)
    print(f"vbc_core to vbc_gate {coupling:.2f} fF, limit under {extraction_check.COUPLING_LIMIT_FF:g} fF")
    assert coupling < extraction_check.COUPLING_LIMIT_FF
    assert problems == []


def test_extracted_tracks_to_vbp(extracted):
    # Printed for the design notes; no limit of its own
    netlist, _, pairs, floating = extracted
    direct = pairs.get(("track", "vbp"), 0.0)
    through = extraction_check.through_floating(netlist, floating, "track", "vbp")
    print(f"output tracks to vbp {direct:.2f} fF direct, {direct + through:.2f} fF with floating nets")
    assert ("track", "vbp") in pairs
