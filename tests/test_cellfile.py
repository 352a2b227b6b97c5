# Cell netlist assembler

import pytest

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
