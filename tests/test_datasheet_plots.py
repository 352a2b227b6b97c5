# Datasheet plots

import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import datasheet_plots
import test_bench_figures as benches

CASES = Path(__file__).resolve().parent / "cases"
RUN = CASES / "datasheet_run"
CURVE = RUN / "spec" / "linearity" / "tt_sample_1" / "curve.csv"
PLOTS = ["inl_dnl.png", "settling.png", "fullscale_compliance.png", "modechange.png", "inl_tt.png",
         "system_tt.png"]


def line_of(path, text):
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if line.startswith(text):
            return number
    raise AssertionError(f"{text!r} not in {path}")


def write_deck(folder, vdd=benches.VDD):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(f"* run at tt\n.temp 27\n.param vdd={vdd}\n.end\n")
    return folder


def whole_run(tmp_path, settling=None):
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    benches.settling_run(write_deck(run / "spec" / "settling" / "tt"), **(settling or {}))
    benches.modechange_run(write_deck(run / "spec" / "modechange" / "tt"))
    benches.system_run(write_deck(run / "spec" / "system" / "tt"))
    return run


def test_cases_match_their_generator(tmp_path):
    subprocess.run([sys.executable, str(CASES / "datasheet_cases.py"), str(tmp_path)],
                   check=True, capture_output=True)
    fresh = sorted(path.relative_to(tmp_path) for path in tmp_path.rglob("*") if path.is_file())
    committed = sorted(path.relative_to(RUN) for path in RUN.rglob("*") if path.is_file())
    assert fresh == committed
    for name in fresh:
        print(f"comparing {name}")
        assert (tmp_path / name).read_text() == (RUN / name).read_text()


def test_every_plot_is_drawn(tmp_path):
    run = whole_run(tmp_path)
    output = tmp_path / "plots"
    assert datasheet_plots.main([str(run), str(output), "--run-name", "test run"]) == 0
    for name in PLOTS:
        size = (output / name).stat().st_size
        print(f"{name}: {size} bytes")
        assert 2000 < size < 100_000


def test_curve_reads_both_modes():
    curve = datasheet_plots.read_curve(CURVE)
    assert {mode: len(values[0]) for mode, values in curve.items()} == {10: 1024, 8: 256}
    for inl, dnl in curve.values():
        assert inl[0] == 0.0 and inl[-1] == pytest.approx(0.0, abs=1e-6)
        assert math.isnan(dnl[0])
        # DNL is the step of INL
        assert np.allclose(dnl[1:], np.diff(inl), atol=2e-6)


@pytest.mark.parametrize("mode10, mode8, expected", [
    ({"slow_index": 1, "slow_tau": 25e-9}, {"slow_index": 2, "slow_tau": 15e-9}, (10, 15, 16)),
    ({"slow_index": 1, "slow_tau": 15e-9}, {"slow_index": 2, "slow_tau": 25e-9}, (8, 128, 127)),
])
def test_slowest_carry_in_either_mode(tmp_path, mode10, mode8, expected):
    benches.settling_run(tmp_path, mode10, mode8)
    settle, *carry = datasheet_plots.worst_carry(tmp_path, benches.VDD)
    assert tuple(carry) == expected
    assert settle == pytest.approx(25e-9 * math.log(2), rel=0.03)


def test_limits_come_from_the_specification():
    table = datasheet_plots.read_limits()
    assert datasheet_plots.limit_of(table, "linearity.inl10_lsb") == (None, 1.5)
    assert datasheet_plots.limit_of(table, "fullscale.ifs8_ua") == (62.08, 65.92)
    assert datasheet_plots.corner_names(table) == ["tt", "ss_1v70_0C", "ff_1v90_70C"]


def test_garbled_curve_names_file_and_line(tmp_path):
    path = tmp_path / "curve.csv"
    lines = CURVE.read_text().splitlines()
    lines[49] = lines[49].replace(".", "#", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(datasheet_plots.PlotError, match=f"^{path}:50: "):
        datasheet_plots.read_curve(path)


def test_curve_with_a_missing_code_fails(tmp_path):
    path = tmp_path / "curve.csv"
    lines = CURVE.read_text().splitlines()
    del lines[300]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(datasheet_plots.PlotError, match=f"^{path}:301: code 300 out of order, expected 299"):
        datasheet_plots.read_curve(path)


def test_missing_curve_fails(tmp_path):
    run = whole_run(tmp_path)
    path = run / "spec" / "linearity" / "tt_sample_2" / "curve.csv"
    path.unlink()
    assert datasheet_plots.main([str(run), str(tmp_path / "plots"), "--run-name", "test run"]) == 1
    with pytest.raises(datasheet_plots.PlotError, match=f"^{path}: cannot read"):
        datasheet_plots.read_curve(path)


def test_garbled_figure_names_file_and_line(tmp_path):
    path = tmp_path / "run.log"
    path.write_text((RUN / "spec" / "fullscale" / "tt" / "run.log").read_text().replace("= 63.755", "= 63.7#55"))
    number = line_of(path, "ifs8_ua")
    with pytest.raises(datasheet_plots.PlotError, match=f"^{path}:{number}: ifs8_ua '63.7#55' is not a number"):
        datasheet_plots.read_figures(path, ["ifs10_ua", "ifs8_ua"])


def test_missing_figure_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("ifs10_ua = 255.74\n")
    with pytest.raises(datasheet_plots.PlotError, match=f"^{path}: no line for ifs8_ua"):
        datasheet_plots.read_figures(path, ["ifs10_ua", "ifs8_ua"])


def test_deck_without_supply_fails(tmp_path):
    (tmp_path / "run.sp").write_text("* run at tt\n.temp 27\n.end\n")
    with pytest.raises(datasheet_plots.PlotError, match=f"^{tmp_path / 'run.sp'}: no .param vdd line"):
        datasheet_plots.run_vdd(tmp_path)


def test_folder_that_is_no_run_fails(tmp_path, capsys):
    assert datasheet_plots.main([str(tmp_path), str(tmp_path / "plots"), "--run-name", "test run"]) == 1
    assert "no spec folder" in capsys.readouterr().err
