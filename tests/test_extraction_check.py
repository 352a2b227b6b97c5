# Extracted netlist check

from pathlib import Path

import pytest

import extraction_check

CASES = Path(__file__).resolve().parent / "cases"


def read(case):
    print(f"reading {case}")
    return extraction_check.read_netlist(CASES / case)


# Reading

def test_reads_clean_netlist():
    netlist = read("extraction_clean.spice")
    assert netlist.name == "ragscale_matrix"
    assert netlist.ports == ["cell_0", "cell_1", "bin_1", "vbc_core", "vbc_gate", "vbp", "vdd"]
    assert netlist.devices == 6
    assert len(netlist.capacitors) == 8
    assert netlist.floating == [("untied_substrate", "0")]
    assert netlist.resistors == [("untied_substrate", "0", pytest.approx(1e-3))]


@pytest.mark.parametrize("text, farads", [("1.5e-15", 1.5e-15), ("1.0f", 1e-15), ("2p", 2e-12),
                                          ("3meg", 3e6), ("4.03194k", 4031.94), (".5e-15", 0.5e-15)])
def test_reads_values(text, farads):
    assert extraction_check.value_of(text, "here") == pytest.approx(farads, rel=1e-12)


# Sums by net kind

def test_clean_netlist_passes_with_known_sums():
    problems, pairs, floating = extraction_check.check(read("extraction_clean.spice"))
    print(pairs)
    assert problems == [] and floating == []
    assert pairs[("track", "vbp")] == pytest.approx(3.0)
    assert pairs[("vbc_core", "vbc_gate")] == pytest.approx(12.0)
    assert pairs[("vbp", "vdd")] == pytest.approx(2000.0)
    assert pairs[("vbp", "tail")] == pytest.approx(0.25)
    assert pairs[("track", "substrate")] == pytest.approx(0.03)


def test_substrate_tied_by_its_resistor_is_not_floating():
    problems, _, floating = extraction_check.check(read("extraction_untied_substrate.spice"))
    print(problems)
    assert floating == ["untied_substrate"]
    assert problems == ["untied_substrate: floating (Rfloat), tied to no device, port or ground"]


def test_resistor_tie_to_vdd_passes():
    problems, _, _ = extraction_check.check(read("extraction_resistor_tie.spice"))
    assert problems == []


# Floating and loose nets

def test_floating_piece_fails_and_is_counted_in_series():
    netlist = read("extraction_floating.spice")
    problems, pairs, floating = extraction_check.check(netlist)
    print(problems)
    assert floating == ["net_9_8_7_m3"]
    assert problems == ["net_9_8_7_m3: floating (Rfloat), tied to no device, port or ground"]
    assert pairs[("track", "floating")] == pytest.approx(4.0)
    assert pairs[("track", "vbp")] == pytest.approx(3.0)
    # 4 fF and 3 fF in series through a piece of 8 fF in all
    assert extraction_check.through_floating(netlist, floating, "track", "vbp") == pytest.approx(1.5)
    assert extraction_check.through_floating(netlist, floating, "vbp", "track") == pytest.approx(1.5)


def test_net_with_capacitors_only_fails():
    problems, _, floating = extraction_check.check(read("extraction_loose.spice"))
    print(problems)
    assert floating == []
    assert problems == ["net_3_1_m3: reaches neither a device nor a port"]


# vbc_core to vbc_gate

@pytest.mark.parametrize("case", ["extraction_gates_core_first.spice", "extraction_gates_gate_first.spice"])
def test_31_fF_between_gate_lines_fails_in_either_order(case):
    problems, pairs, _ = extraction_check.check(read(case))
    print(problems)
    assert pairs[("vbc_core", "vbc_gate")] == pytest.approx(31.0)
    assert len(problems) == 1 and problems[0].startswith("vbc_core to vbc_gate: 31.00 fF")


@pytest.mark.parametrize("case", ["extraction_gates_core_first.spice", "extraction_gates_gate_first.spice"])
def test_31_fF_passes_under_a_higher_limit(case):
    problems, _, _ = extraction_check.check(read(case), limit_ff=31.5)
    assert problems == []


def test_missing_gate_port_fails(tmp_path):
    text = (CASES / "extraction_clean.spice").read_text().replace(" vbc_gate vbp\n", " vbp\n", 1)
    changed = tmp_path / "no_gate_port.spice"
    changed.write_text(text)
    problems, _, _ = extraction_check.check(extraction_check.read_netlist(changed))
    assert "vbc_gate: not a port of ragscale_matrix" in problems


# Bad input

def test_missing_file_fails(tmp_path):
    with pytest.raises(extraction_check.ExtractionError, match="absent.spice: cannot read"):
        extraction_check.read_netlist(tmp_path / "absent.spice")


def test_empty_file_fails(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("")
    with pytest.raises(extraction_check.ExtractionError, match="empty.spice: no .subckt"):
        extraction_check.read_netlist(empty)


@pytest.mark.parametrize("case, message", [
    ("extraction_garbled_value.spice", r"extraction_garbled_value.spice:12: '0.5e-1x5' is not a value"),
    ("extraction_garbled_fields.spice", r"extraction_garbled_fields.spice:15: capacitor Cw5 needs"),
    ("extraction_garbled_text.spice", r"extraction_garbled_text.spice:1: 'not' before any .subckt"),
    ("extraction_no_ends.spice", r"extraction_no_ends.spice: no .ends"),
])
def test_garbled_file_fails_naming_its_line(case, message):
    with pytest.raises(extraction_check.ExtractionError, match=message):
        read(case)


# Command line

@pytest.mark.parametrize("case, status", [
    ("extraction_clean.spice", 0), ("extraction_floating.spice", 1), ("extraction_loose.spice", 1),
    ("extraction_gates_core_first.spice", 1), ("extraction_gates_gate_first.spice", 1),
    ("extraction_garbled_value.spice", 1), ("extraction_no_ends.spice", 1),
])
def test_main_status(case, status, capsys):
    assert extraction_check.main([str(CASES / case)]) == status
    output = capsys.readouterr()
    print(output.out, output.err)
    if status == 0:
        assert "tracks to vbp 3.00 fF direct, 3.00 fF with the floating nets" in output.out
    else:
        assert "extraction_check:" in output.err


def test_main_prints_coupling_through_floating_piece(capsys):
    extraction_check.main([str(CASES / "extraction_floating.spice")])
    assert "tracks to vbp 3.00 fF direct, 4.50 fF with the floating nets" in capsys.readouterr().out


def test_main_fails_on_missing_file(tmp_path, capsys):
    assert extraction_check.main([str(tmp_path / "absent.spice")]) == 1
    assert "cannot read" in capsys.readouterr().err
