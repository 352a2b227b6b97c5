# Cell netlist assembler

import pytest

import cellcheck
import cellfile


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_keeps_the_named_subcircuits(tmp_path):
    source = write(tmp_path, "a.spice", "* a\n.subckt top a b\nx1 a b leaf\n.ends\n.subckt leaf a b\nr1 a b 1k\n.ends\n")
    output = tmp_path / "out.spice"
    assert cellfile.main([str(output), f"{source}:top"]) == 0
    text = output.read_text()
    assert ".subckt top" in text and ".subckt leaf" not in text


def test_pulls_called_cells_from_a_library(tmp_path):
    source = write(tmp_path, "a.spice", ".subckt top a b\nx1 a b\n+ leaf w=1\n.ends\n")
    library = write(tmp_path, "lib.spice", ".subckt leaf a b\nr1 a b 1k\n.ends\n.subckt other a\n.ends\n")
    output = tmp_path / "out.spice"
    assert cellfile.main([str(output), str(source), "--library", str(library)]) == 0
    text = output.read_text()
    assert ".subckt leaf" in text and ".subckt other" not in text


@pytest.mark.parametrize("text, message", [
    (".subckt top a\n.subckt inner a\n.ends\n.ends\n", ":2: .subckt inside"),
    (".subckt top a\nr1 a 0 1k\n", "has no .ends"),
    (".subckt top a\n.ends\n.subckt top a\n.ends\n", "defined twice"),
])
def test_garbled_netlists_fail_with_file_and_line(tmp_path, text, message):
    source = write(tmp_path, "bad.spice", text)
    with pytest.raises(cellfile.CellFileError, match=message) as error:
        cellfile.blocks(source)
    assert str(source) in str(error.value)


def test_missing_parts_fail(tmp_path, capsys):
    source = write(tmp_path, "a.spice", ".subckt top a\n.ends\n")
    assert cellfile.main([str(tmp_path / "out.spice"), f"{source}:absent"]) == 1
    assert "no subcircuit absent" in capsys.readouterr().err
    assert cellfile.main([str(tmp_path / "out.spice"), str(tmp_path / "none.spice")]) == 1


# Subcircuits across cell files

def test_a_subcircuit_in_two_cell_files_is_rejected(tmp_path, capsys):
    first = write(tmp_path, "bias.spice", ".subckt bias a\nx1 a unit\n.ends\n.subckt unit a\nr1 a 0 1k\n.ends\n")
    second = write(tmp_path, "matrix.spice", ".subckt matrix a\nx1 a unit\n.ends\n.subckt UNIT a\nr1 a 0 2k\n.ends\n")
    assert cellcheck.main([str(first), str(second)]) == 1
    assert "subcircuit UNIT is defined in" in capsys.readouterr().err
    assert cellcheck.main([str(second), str(first)]) == 1


def test_cell_files_with_one_definition_each_pass(tmp_path):
    first = write(tmp_path, "bias.spice", ".subckt bias a\nx1 a unit\n.ends\n")
    second = write(tmp_path, "unit.spice", ".subckt unit a\nr1 a 0 1k\n.ends\n")
    assert cellcheck.main([str(first), str(second)]) == 0


def test_cellcheck_fails_on_a_missing_or_garbled_file(tmp_path):
    garbled = write(tmp_path, "bad.spice", ".subckt top a\nr1 a 0 1k\n")
    assert cellcheck.main([str(tmp_path / "absent.spice")]) == 1
    assert cellcheck.main([str(garbled)]) == 1


def test_built_cell_files_define_each_subcircuit_once(built_cells):
    assert cellcheck.main([str(path) for path in built_cells]) == 0
