# ragscale characteristics table

import pytest

import datasheet_table


def write_values(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("order", [(0.2, 0.7), (0.7, 0.2)])
def test_max_row_shows_the_largest(order):
    assert datasheet_table.worst({"name": "a", "max": 1.0}, list(order)) == "0.7"


@pytest.mark.parametrize("order", [(-3.0, 2.5), (2.5, -3.0)])
def test_min_row_shows_the_smallest_with_its_sign(order):
    assert datasheet_table.worst({"name": "a", "min": 0.0}, list(order)) == "-3"


def test_window_row_shows_its_range():
    row = {"name": "a", "min": 248.32, "max": 263.68}
    assert datasheet_table.worst(row, [257.24, 254.77]) == "254.77 to 257.24"
    assert datasheet_table.worst(row, [255.74]) == "255.74"


def test_row_without_bound_fails():
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.worst({"name": "a"}, [1.0])


def test_values_are_grouped_by_corner(tmp_path):
    path = write_values(tmp_path / "values.csv", [
        "inl_10bit,tt sample 1,0.3,LSB,schematic",
        "inl_10bit,tt sample 2,0.8,LSB,schematic",
        "zero_code,ff_1v90_70C temp=70,0.0005,LSB,schematic",
    ])
    values = datasheet_table.read_values(path)
    assert values["inl_10bit"]["tt"] == [0.3, 0.8]
    assert values["zero_code"]["ff_1v90_70C"] == [0.0005]


def test_table_names_the_run_and_the_source(tmp_path):
    rows = [{"name": "inl_10bit", "figure": "linearity.inl10_lsb", "max": 1.5, "unit": "LSB",
             "about": "10-bit INL"},
            {"name": "flow_routing", "figure": "flow.route_violations", "max": 0, "unit": "violations"}]
    values = {"inl_10bit": {"tt": [0.3, 0.8], "ss_1v70_0C": [0.9]}}
    text = datasheet_table.table(rows, values, "the run of test")
    assert "from the run of test" in text
    assert "extracted matrix" in text and "routed logic, OpenROAD" in text
    assert "     - 0.8\n     - 0.9\n     - \n" in text
    assert "not measured" in text


@pytest.mark.parametrize("lines,message", [
    (["inl_10bit,tt,0.3x,LSB,schematic"], ":2: value"),
    (["inl_10bit,tt,nan,LSB,schematic"], ":2: value"),
    (["inl_10bit"], ":2: expected"),
])
def test_garbled_values_fail_with_their_line(tmp_path, lines, message):
    with pytest.raises(datasheet_table.TableError, match=message):
        datasheet_table.read_values(write_values(tmp_path / "values.csv", lines))


def test_missing_or_headless_values_fail(tmp_path):
    with pytest.raises(datasheet_table.TableError, match="cannot read"):
        datasheet_table.read_values(tmp_path / "absent.csv")
    path = tmp_path / "headless.csv"
    path.write_text("inl_10bit,tt,0.3,LSB,schematic\n")
    with pytest.raises(datasheet_table.TableError, match=":1: expected the header"):
        datasheet_table.read_values(path)


def test_configuration_rows_are_read():
    names = [row["name"] for row in datasheet_table.read_rows()]
    assert "model_agreement" in names and "vbp_drift" in names
