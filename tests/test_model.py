# ragscale real-number model and its parameters

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

import linearity
import model_parameters

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SOURCES = [ROOT / "model" / "ragscale_model_sweep.sv", ROOT / "model" / "ragscale_model.sv",
           ROOT / "rtl" / "ragscale_logic.sv"]
LSB = 250e-9


@pytest.fixture(scope="module")
def sweep(tmp_path_factory):
    """Compile the model's code sweep once, and return a runner."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    folder = tmp_path_factory.mktemp("model")
    simulation = folder / "sweep.vvp"
    print("test_model: compiling the model sweep")
    result = subprocess.run(["iverilog", "-g2012", "-o", str(simulation)] + [str(path) for path in SOURCES],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr

    def run(parameters, modes="10,8"):
        out = folder / "codes.txt"
        out.unlink(missing_ok=True)
        print(f"test_model: sweeping {parameters.name}, modes {modes}")
        result = subprocess.run(["vvp", "-n", str(simulation), f"+draws={parameters}", f"+out={out}",
                                 f"+modes={modes}"], capture_output=True, text=True, timeout=300)
        return result, out
    return run


def write(path, text):
    path.write_text(text)
    return path


def curves(run, parameters, modes="10,8"):
    result, out = run(parameters, modes)
    assert result.returncode == 0, result.stdout + result.stderr
    return model_parameters.read_sweep(out)


# Model in Icarus

def test_nominal_model_gives_code_times_lsb(sweep, tmp_path):
    values = curves(sweep, write(tmp_path / "nominal.txt", "reference_v 0.4\nend\n"))
    for mode, full_scale in ((10, 1023), (8, 255)):
        codes = np.arange(full_scale + 1)
        assert np.max(np.abs(values[0, mode] - codes * LSB)) < 1e-6 * LSB


def test_nominal_model_outn_is_the_complement(sweep, tmp_path):
    result, out = sweep(write(tmp_path / "nominal.txt", "reference_v 0.4\nend\n"), "8")
    assert result.returncode == 0, result.stderr
    rows = [line.split() for line in out.read_text().splitlines() if not line.startswith("#")]
    outn = np.array([float(row[4]) for row in rows])
    assert np.max(np.abs(outn - (255 - np.arange(256)) * LSB)) < 1e-6 * LSB


def test_output_conductance_follows_the_node_equation(sweep, tmp_path):
    conductance, termination, reference = 5e-10, 2800.0, 0.4
    values = curves(sweep, write(tmp_path / "conductance.txt",
                                 f"reference_v {reference}\ntermination_ohm {termination}\n"
                                 f"unit_conductance_s {conductance}\nend\n"), "10")
    codes = np.arange(1024)
    voltage = (codes * LSB + codes * conductance * reference) / (1 / termination + codes * conductance)
    expected = voltage / termination
    assert np.max(np.abs(values[0, 10] - expected)) < 1e-6 * LSB

    # The full-scale loss is about 0.6 LSB, so a wrong sign or a factor of 2 shows.
    loss = 1023 * LSB - values[0, 10][-1]
    assert 0.5 * LSB < loss < 0.7 * LSB


def test_one_cell_moves_the_codes_above_it(sweep, tmp_path):
    values = curves(sweep, write(tmp_path / "cell.txt", "unary_a 5 4.25e-6\nend\n"), "10")
    codes = np.arange(1024)
    error = (values[0, 10] - codes * LSB) / LSB
    assert np.max(np.abs(error[:96])) < 1e-6
    assert np.max(np.abs(error[96:] - 1.0)) < 1e-6


def test_powered_down_cells_carry_nothing_in_8bit_mode(sweep, tmp_path):
    values = curves(sweep, write(tmp_path / "extension.txt", "unary_a 20 100e-6\nend\n"))
    assert np.max(np.abs(values[0, 8] - np.arange(256) * LSB)) < 1e-6 * LSB
    error = (values[0, 10] - np.arange(1024) * LSB) / LSB
    assert np.max(np.abs(error[:336])) < 1e-6
    assert np.max(np.abs(error[336:] - 384.0)) < 1e-6


def test_binary_weight_moves_its_codes(sweep, tmp_path):
    values = curves(sweep, write(tmp_path / "binary.txt", "binary_a 2 1.25e-6\nend\n"), "10")
    codes = np.arange(1024)
    error = (values[0, 10] - codes * LSB) / LSB
    assert np.max(np.abs(error - np.where(codes & 4, 1.0, 0.0))) < 1e-6


@pytest.mark.parametrize("case,line", [
    ("model_parameters_missing_value.txt", 3),
    ("model_parameters_unknown.txt", 3),
    ("model_parameters_bad_cell.txt", 2),
    ("model_parameters_garbled.txt", 2),
])
def test_garbled_parameters_fail_with_their_line(sweep, case, line):
    result, _ = sweep(CASES / case, "10")
    text = result.stdout + result.stderr
    assert result.returncode != 0 or "FATAL" in text
    assert f"{CASES / case}:{line}" in text


def test_missing_parameter_file_fails(sweep, tmp_path):
    result, _ = sweep(tmp_path / "absent.txt", "10")
    text = result.stdout + result.stderr
    assert result.returncode != 0 or "FATAL" in text
    assert "cannot open" in text


# Parameters from the transistor runs

def steps_from(unary, binary, offset=0.0):
    levels = offset + np.concatenate(([0.0], np.cumsum(unary)))
    return np.concatenate((levels, offset + np.asarray(binary)))


def test_cell_currents_are_the_steps():
    unary = 16 * LSB * (1 + 0.01 * np.arange(63) / 63)
    binary = np.array([1, 2, 4, 8]) * LSB * 1.02
    offset, found_unary, found_binary = model_parameters.cell_currents(steps_from(unary, binary, 1e-10))
    assert offset == pytest.approx(1e-10)
    assert np.allclose(found_unary, unary, rtol=0, atol=1e-15)
    assert np.allclose(found_binary, binary, rtol=0, atol=1e-15)


def test_cell_currents_need_every_step():
    with pytest.raises(model_parameters.ModelError, match="68"):
        model_parameters.cell_currents(np.zeros(67))


def test_output_conductance_sign_and_size():
    voltages = np.linspace(0.2, 0.8, 7)
    assert model_parameters.output_conductance(voltages, 256e-6 - 2e-8 * voltages) == pytest.approx(2e-8)
    assert model_parameters.output_conductance(voltages, 256e-6 + 2e-8 * voltages) == pytest.approx(-2e-8)


def test_output_conductance_needs_a_sweep():
    with pytest.raises(model_parameters.ModelError):
        model_parameters.output_conductance([0.4, 0.4], [1e-4, 1e-4])
    with pytest.raises(model_parameters.ModelError):
        model_parameters.output_conductance([0.4], [1e-4])


def test_parameters_share_the_conductance_among_the_units(tmp_path):
    voltages = np.linspace(0.2, 0.8, 7)
    records = model_parameters.parameters(steps_from([16 * LSB] * 63, [LSB, 2 * LSB, 4 * LSB, 8 * LSB]),
                                          voltages, 256e-6 - 1023e-11 * voltages, 2800.0, 0.4, 3e-12)
    named = {name: value for name, index, value in records if index is None}
    assert named["unit_conductance_s"] == pytest.approx(1e-11)
    path = tmp_path / "parameters.txt"
    model_parameters.write_parameters(path, records)
    lines = path.read_text().splitlines()
    assert lines[-1] == "end"
    assert sum(line.startswith("unary_a ") for line in lines) == 63
    assert sum(line.startswith("binary_a ") for line in lines) == 4


# Agreement

def ideal_currents():
    labels = model_parameters.step_labels()
    values = steps_from([16 * LSB] * 63, [LSB, 2 * LSB, 4 * LSB, 8 * LSB])
    return dict(zip(labels, values))


def test_agreement_of_equal_curves_is_zero():
    result = model_parameters.agreement(np.arange(1024) * LSB, ideal_currents())
    assert result["inl_error"] == pytest.approx(0.0, abs=1e-9)
    assert result["full_scale"] == pytest.approx(1023 * LSB)


@pytest.mark.parametrize("first,second,worst,code", [
    (0.3, -0.4, 0.4, 700),
    (0.4, -0.3, 0.4, 100),
])
def test_agreement_picks_the_largest_difference(first, second, worst, code):
    curve = np.arange(1024) * LSB
    curve[100] += first * LSB
    curve[700] += second * LSB
    result = model_parameters.agreement(curve, ideal_currents())
    assert result["inl_error"] == pytest.approx(worst, abs=1e-6)
    assert result["inl_error_code"] == code
    assert result["inl_transistor"] == pytest.approx(0.0, abs=1e-9)


def test_agreement_sees_a_transistor_error():
    currents = ideal_currents()
    for number in range(33, 64):
        currents[f"u{number}"] += 8 * LSB
    result = model_parameters.agreement(np.arange(1024) * LSB, currents)
    transistor = linearity.analyse(currents, 10)
    assert result["inl_error"] == pytest.approx(transistor["inl_worst"], abs=1e-9)
    assert result["inl_error"] > 3.0


def test_agreement_needs_every_code():
    with pytest.raises(model_parameters.ModelError, match="1024"):
        model_parameters.agreement(np.arange(1000) * LSB, ideal_currents())


# Sweep files

@pytest.mark.parametrize("case,message", [
    ("model_sweep_field_count.txt", ":2: expected DRAW MODE CODE OUTP OUTN"),
    ("model_sweep_bad_code.txt", ":2: draw, mode and code"),
    ("model_sweep_not_finite.txt", ":2: current is not"),
    ("model_sweep_bad_mode.txt", ":1: mode 9"),
    ("model_sweep_repeated.txt", ":2: code 0 repeated"),
    ("model_sweep_short.txt", "lacks codes"),
    ("model_sweep_empty.txt", "no codes"),
])
def test_garbled_sweep_fails(case, message):
    with pytest.raises(model_parameters.ModelError, match=message):
        model_parameters.read_sweep(CASES / case)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(model_parameters.ModelError, match="cannot read"):
        model_parameters.read_sweep(tmp_path / "absent.txt")
