# Linearity bench records

from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


# Load the bench by its path, since benches/linearity.py would hide tools/linearity.py on sys.path
def load_bench():
    import importlib.util
    spec = importlib.util.spec_from_file_location("linearity_bench", ROOT / "benches" / "linearity.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write_steps(path, currents):
    lines = ["v-sweep i(vmeas_p)"] + [f"{index:.6e} {value:.9e}" for index, value in enumerate(currents)]
    path.write_text("\n".join(lines) + "\n")


def sweep(unary_count, lsb=250e-9, bow_cell=None, bow=0.0, zero=1e-12):
    """Currents in the bench's point order: zero, each binary weight between zeros, then the unary steps."""
    currents = [zero]
    for weight in (1, 2, 4, 8):
        currents += [zero + weight * lsb, zero]
    total = zero
    for cell in range(unary_count):
        total += 16 * lsb + (bow if cell == bow_cell else 0.0)
        currents.append(total)
    return currents


def test_records_label_each_point(tmp_path):
    module = load_bench()
    write_steps(tmp_path / "steps10.txt", sweep(63))
    write_steps(tmp_path / "steps8.txt", sweep(15))
    records = module.records(tmp_path)
    assert records[0].startswith("10 zero ")
    assert records[63].startswith("10 u63 ")
    assert records[64].startswith("10 b0 ") and records[67].startswith("10 b3 ")
    assert records[68].startswith("8 zero ") and records[-1].startswith("8 b3 ")
    assert float(records[67].split()[2]) == pytest.approx(1e-12 + 8 * 250e-9)


def test_records_feed_the_combination(tmp_path, capsys):
    module = load_bench()
    # one unary cell 0.5 LSB heavy gives about 0.5 LSB of DNL at its step
    write_steps(tmp_path / "steps10.txt", sweep(63, bow_cell=31, bow=125e-9))
    write_steps(tmp_path / "steps8.txt", sweep(15))
    path = tmp_path / "cells.txt"
    path.write_text("\n".join(module.records(tmp_path)) + "\n")
    assert module.linearity.main([str(path)]) == 0
    out = capsys.readouterr().out
    dnl10 = float(next(line for line in out.splitlines() if line.startswith("dnl10_lsb")).split("=")[1])
    dnl8 = float(next(line for line in out.splitlines() if line.startswith("dnl8_lsb")).split("=")[1])
    assert dnl10 == pytest.approx(0.5, abs=0.01)
    assert dnl8 == pytest.approx(0.0, abs=1e-3)


def test_short_sweep_fails(tmp_path):
    module = load_bench()
    write_steps(tmp_path / "steps10.txt", sweep(63)[:-1])
    write_steps(tmp_path / "steps8.txt", sweep(15))
    with pytest.raises(RuntimeError, match="71 points, expected 72"):
        module.records(tmp_path)


def test_misplaced_step_fails(tmp_path):
    module = load_bench()
    write_steps(tmp_path / "steps10.txt", sweep(63))
    lines = (tmp_path / "steps10.txt").read_text().splitlines()
    lines[3] = "2.500000e+00 " + lines[3].split()[1]
    (tmp_path / "steps10.txt").write_text("\n".join(lines) + "\n")
    write_steps(tmp_path / "steps8.txt", sweep(15))
    with pytest.raises(RuntimeError, match="point 2 is at step 2.5"):
        module.records(tmp_path)


def test_zero_repeat_that_moves_fails(tmp_path):
    module = load_bench()
    currents = sweep(63)
    currents[6] += 5e-12
    write_steps(tmp_path / "steps10.txt", currents)
    write_steps(tmp_path / "steps8.txt", sweep(15))
    with pytest.raises(RuntimeError, match="point 6 reads .* at zero"):
        module.records(tmp_path)


def test_each_point_flips_one_driver():
    module = load_bench()
    labels = module.core_deck.sweep_labels(63)
    assert len(labels) == 72 and labels[0] == "zero" and labels[-1] == "u63"
    # count the drivers that differ between neighbouring points
    def state(label):
        if label == "zero":
            return frozenset()
        if label.startswith("b"):
            return frozenset([label])
        return frozenset(f"u{n}" for n in range(1, int(label[1:]) + 1))
    for before, after in zip(labels, labels[1:]):
        assert len(state(before) ^ state(after)) == 1, (before, after)


def driver_levels(lines, step, binary_all=0.0):
    """Evaluate the behavioural driver inputs at one step, 1 for on."""
    levels = {}
    for line in lines:
        if not line.startswith("b"):
            continue
        name, node, _, expression = line.split(" ", 3)
        expression = expression.split("=", 1)[1].replace("{vdd}", "1").replace("v(step)", repr(float(step)))
        expression = expression.replace("v(binary_all)", repr(binary_all))
        levels[node] = eval(expression, {"u": lambda x: 1.0 if x > 0 else 0.0, "max": max})
    return levels


def test_driver_sources_follow_the_labels():
    module = load_bench()
    lines = module.core_deck.driver_sources()
    for point, label in enumerate(module.core_deck.sweep_labels(63)):
        on = sorted(node for node, level in driver_levels(lines, point).items() if level == 1.0)
        if label == "zero":
            expected = []
        elif label.startswith("b"):
            expected = [f"drive_{label}"]
        else:
            expected = sorted(f"drive_{cell}" for cell in range(int(label[1:])))
        assert on == expected, (point, label)


def test_binary_all_holds_every_weight():
    module = load_bench()
    lines = module.core_deck.driver_sources(binary_all=True)
    levels = driver_levels(lines, 71, binary_all=1.0)
    assert all(levels[f"drive_b{bit}"] == 1.0 for bit in range(4))
    assert all(levels[f"drive_{cell}"] == 1.0 for cell in range(63))
    assert driver_levels(lines, 71)["drive_b0"] == 0.0
