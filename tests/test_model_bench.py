# Model bench step records

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def load_bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write_points(path, module, zero=2e-12, lsb=250e-9, zero_shift=0.0):
    """Write one current a point in the bench's sweep order, zero repeats shifted by zero_shift."""
    rows = ["v-sweep i(vmeas_p)"]
    for index, label in enumerate(module.core_deck.sweep_labels(module.UNARY_CELLS)):
        if label == "zero":
            value = zero + (zero_shift if index else 0.0)
        elif label.startswith("b"):
            value = zero + (1 << int(label[1:])) * lsb
        else:
            value = zero + 16 * int(label[1:]) * lsb
        rows.append(f"{index:.6e} {value:.9e}")
    path.write_text("\n".join(rows) + "\n")


def test_steps_come_back_in_label_order(tmp_path):
    print("test_model_bench: reordering a written sweep")
    module = load_bench()
    write_points(tmp_path / "held.txt", module)
    currents, _ = module.read_steps(tmp_path / "held.txt", ["i(vmeas_p)"])
    labels = module.model_parameters.step_labels()
    assert len(currents) == len(labels) == 68
    assert currents[labels.index("u63")] == pytest.approx(2e-12 + 1008 * 250e-9)
    assert currents[labels.index("b3")] == pytest.approx(2e-12 + 8 * 250e-9)
    assert currents[labels.index("b0")] == pytest.approx(2e-12 + 250e-9)


def test_moving_zero_fails(tmp_path):
    module = load_bench()
    write_points(tmp_path / "held.txt", module, zero_shift=5e-12)
    with pytest.raises(module.model_parameters.ModelError, match="point 2 reads"):
        module.read_steps(tmp_path / "held.txt", ["i(vmeas_p)"])


def test_short_sweep_fails(tmp_path):
    module = load_bench()
    write_points(tmp_path / "held.txt", module)
    lines = (tmp_path / "held.txt").read_text().splitlines()
    (tmp_path / "held.txt").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(module.model_parameters.ModelError, match="71 points, expected 72"):
        module.read_steps(tmp_path / "held.txt", ["i(vmeas_p)"])


def test_missing_file_fails(tmp_path):
    module = load_bench()
    with pytest.raises(Exception, match="held.txt"):
        module.read_steps(tmp_path / "held.txt", ["i(vmeas_p)"])
