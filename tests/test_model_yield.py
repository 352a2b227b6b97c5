# ragscale model yield arithmetic

import numpy as np
import pytest

import model_parameters
import model_yield

LSB = 250e-9


def write_set(path, unary, binary, scalars=None):
    records = [(name, None, value) for name, value in (scalars or {"reference_v": 0.4}).items()]
    records += [("unary_a", k, value) for k, value in enumerate(unary)]
    records += [("binary_a", j, value) for j, value in enumerate(binary)]
    model_parameters.write_parameters(path, records)
    return path


def test_parameters_read_back(tmp_path):
    unary = 16 * LSB * (1 + 0.001 * np.arange(63))
    binary = np.array([1, 2, 4, 8]) * LSB
    scalars, found_unary, found_binary = model_yield.read_parameters(write_set(tmp_path / "p.txt", unary, binary))
    assert scalars == {"reference_v": pytest.approx(0.4)}
    assert np.allclose(found_unary, unary, rtol=1e-8)
    assert np.allclose(found_binary, binary, rtol=1e-8)


def test_garbled_parameters_name_their_line():
    path = model_parameters.Path(__file__).resolve().parent / "cases" / "model_parameters_extra_field.txt"
    with pytest.raises(model_parameters.ModelError, match=r"model_parameters_extra_field.txt:3"):
        model_yield.read_parameters(path)


def test_missing_parameters_fail(tmp_path):
    with pytest.raises(model_parameters.ModelError, match="cannot read"):
        model_yield.read_parameters(tmp_path / "absent.txt")
    path = tmp_path / "short.txt"
    path.write_text("unary_a 0 4e-6\nend\n")
    with pytest.raises(model_parameters.ModelError, match="lacks"):
        model_yield.read_parameters(path)


def test_unit_spread_is_four_times_the_cell_spread():
    nominal = np.full(63, 16 * LSB)
    signs = np.where(np.arange(63) % 2, 1.0, -1.0)
    samples = [nominal * (1 + 0.005 * signs), nominal * (1 - 0.005 * signs)]
    spread = model_yield.unit_spread(nominal, samples)
    assert spread == pytest.approx(0.02, rel=0.01)


def test_unit_spread_ignores_the_nominal_error():
    nominal = 16 * LSB * (1 + 0.01 * np.arange(63) / 63)
    assert model_yield.unit_spread(nominal, [nominal, nominal]) == pytest.approx(0.0, abs=1e-12)


def test_unit_spread_needs_a_sample():
    with pytest.raises(model_parameters.ModelError):
        model_yield.unit_spread(np.full(63, 4e-6), [])


def test_draws_spread_as_measured():
    unary = np.full(63, 16 * LSB)
    binary = np.array([1, 2, 4, 8]) * LSB
    cells, ones = [], []
    for records in model_yield.draws({"reference_v": 0.4}, unary, binary, 0.02, 400, seed=7):
        cells.extend(value / (16 * LSB) - 1 for name, index, value in records if name == "unary_a")
        ones.extend(value / LSB - 1 for name, index, value in records if name == "binary_a" and index == 0)
    assert np.std(cells) == pytest.approx(0.005, rel=0.05)
    assert np.std(ones) == pytest.approx(0.02, rel=0.1)


def test_draws_repeat_with_the_seed():
    unary = np.full(63, 16 * LSB)
    binary = np.array([1, 2, 4, 8]) * LSB
    first = list(model_yield.draws({}, unary, binary, 0.02, 3, seed=7))
    second = list(model_yield.draws({}, unary, binary, 0.02, 3, seed=7))
    assert first == second


def test_figures_of_a_known_curve():
    curve = np.arange(256) * LSB
    curve[128:] += 0.3 * LSB
    (dnl, inl), = model_yield.figures({(0, 8): curve}).values()
    assert dnl == pytest.approx(0.3, abs=0.01)
    assert inl == pytest.approx(0.15, abs=0.01)
