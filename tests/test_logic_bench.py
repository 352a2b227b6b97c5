# Logic bench around the model

import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
TOOLS = ["make", "patch", "iverilog", "vvp"]


def load_bench():
    spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def require_tools():
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        pytest.fail(f"required tools not on PATH: {', '.join(missing)}")


def run(command, cwd=ROOT):
    print(" ".join(str(word) for word in command), flush=True)
    result = subprocess.run([str(word) for word in command], cwd=cwd, capture_output=True, text=True)
    print(result.stdout)
    print(result.stderr, file=sys.stderr)
    return result


def pattern(name):
    return load_bench().BENCHES[name][1]


def place_logs(directory, logs):
    for name, case in logs.items():
        shutil.copy(CASES / case, Path(directory) / f"{name}.log")


# Result lines

def test_model_pass():
    assert load_bench().read_result(CASES / "logic_model_pass.log", pattern("model")) == (5730, 0)


def test_model_failures():
    assert load_bench().read_result(CASES / "logic_model_failures.log", pattern("model")) == (5730, 2865)


def test_reset_pass():
    assert load_bench().read_result(CASES / "logic_reset_pass.log", pattern("reset")) == (117, 0)


def test_reset_unknowns():
    assert load_bench().read_result(CASES / "logic_reset_unknowns.log", pattern("reset")) == (117, 112)


def test_missing_result_line_names_the_line():
    module = load_bench()
    path = CASES / "logic_model_truncated.log"
    with pytest.raises(module.LogicError, match=re.escape(f"{path}:12: last line is not a result line")):
        module.read_result(path, pattern("model"))


def test_garbled_count_names_the_line():
    module = load_bench()
    path = CASES / "logic_model_garbled.log"
    with pytest.raises(module.LogicError, match=re.escape(f"{path}:14: last line is not a result line")):
        module.read_result(path, pattern("model"))


def test_other_bench_line_is_refused():
    module = load_bench()
    path = CASES / "logic_reset_pass.log"
    with pytest.raises(module.LogicError, match=re.escape(f"{path}:9:")):
        module.read_result(path, pattern("model"))


def test_bench_that_checked_nothing_fails():
    module = load_bench()
    path = CASES / "logic_model_nothing.log"
    with pytest.raises(module.LogicError, match=re.escape(f"{path}:3: the bench checked nothing")):
        module.read_result(path, pattern("model"))


def test_empty_log_fails(tmp_path):
    module = load_bench()
    path = tmp_path / "model_rtl.log"
    path.write_text("\n\n")
    with pytest.raises(module.LogicError, match="the log is empty"):
        module.read_result(path, pattern("model"))


def test_missing_log_fails(tmp_path):
    module = load_bench()
    path = tmp_path / "model_rtl.log"
    with pytest.raises(module.LogicError, match=re.escape(f"{path}: cannot read the log")):
        module.read_result(path, pattern("model"))


# Sums over the two views

@pytest.mark.parametrize("failing_view", ["rtl", "gates"])
def test_figures_sum_either_view(tmp_path, failing_view):
    other = "gates" if failing_view == "rtl" else "rtl"
    place_logs(tmp_path, {
        f"model_{failing_view}": "logic_model_failures.log",
        f"model_{other}": "logic_model_pass.log",
        f"reset_{other}": "logic_reset_unknowns.log",
        f"reset_{failing_view}": "logic_reset_pass.log",
    })
    assert load_bench().figures(tmp_path) == (2865, 112)


def test_figures_add_both_views(tmp_path):
    place_logs(tmp_path, {
        "model_rtl": "logic_model_failures.log",
        "model_gates": "logic_model_failures.log",
        "reset_rtl": "logic_reset_unknowns.log",
        "reset_gates": "logic_reset_unknowns.log",
    })
    assert load_bench().figures(tmp_path) == (5730, 224)


def test_figures_need_every_log(tmp_path):
    module = load_bench()
    place_logs(tmp_path, {
        "model_rtl": "logic_model_pass.log",
        "model_gates": "logic_model_pass.log",
        "reset_rtl": "logic_reset_pass.log",
    })
    with pytest.raises(module.LogicError, match="reset_gates.log: cannot read the log"):
        module.figures(tmp_path)


# Command failures

def test_failed_run_raises(tmp_path):
    module = load_bench()
    log = tmp_path / "run.log"
    command = [sys.executable, "-c", "import sys; print('half a run'); sys.exit(3)"]
    with pytest.raises(module.LogicError, match=re.escape(f"exited with 3, see {log}")):
        module.run(command, log, "a failing run")
    assert log.read_text() == "half a run\n"


def test_missing_gate_netlist_fails(tmp_path, monkeypatch, capsys):
    module = load_bench()
    missing = tmp_path / "missing" / "ragscale_logic.v"
    monkeypatch.setattr(module, "GATES", missing)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert module.main() == 2
    assert f"{missing} not found" in capsys.readouterr().err


def test_missing_run_folder_variable_fails(monkeypatch, capsys):
    module = load_bench()
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert module.main() == 2
    assert "SIGNOFF_DIR" in capsys.readouterr().err


# Simulations

@pytest.fixture(scope="module")
def model_bench(tmp_path_factory):
    require_tools()
    directory = tmp_path_factory.mktemp("model_bench")
    simulation = directory / "model.vvp"
    result = run(["iverilog"] + load_bench().sources("model", "rtl") + ["-o", simulation])
    assert result.returncode == 0, result.stderr
    return directory, simulation


def model_result(model_bench, lines):
    directory, simulation = model_bench
    parameters = directory / "parameters.txt"
    parameters.write_text("\n".join(lines) + "\n")
    log = directory / "model.log"
    result = run(["vvp", "-n", simulation, f"+parameters={parameters}"])
    log.write_text(result.stdout)
    assert result.returncode == 0
    return load_bench().read_result(log, pattern("model"))


def test_model_bench_passes_nominal_model(model_bench):
    assert model_result(model_bench, ["# nominal"]) == (5730, 0)


def test_model_bench_takes_0_4_percent_of_an_lsb(model_bench):
    assert model_result(model_bench, ["binary_a 0 2.51e-7"]) == (5730, 0)


def test_model_bench_catches_2_percent_of_an_lsb(model_bench):
    checks, failures = model_result(model_bench, ["binary_a 0 2.55e-7"])
    assert failures == checks // 2


def test_model_bench_catches_a_doubled_weight(model_bench):
    checks, failures = model_result(model_bench, ["binary_a 3 4e-6"])
    assert failures == checks // 2


def test_model_bench_catches_an_offset(model_bench):
    checks, failures = model_result(model_bench, ["offset_a -2.5e-7"])
    assert failures == checks // 2


def test_model_bench_stops_at_its_cycle_limit(tmp_path):
    require_tools()
    module = load_bench()
    simulation = tmp_path / "short.vvp"
    result = run(["iverilog", "-Pragscale_model_tb.CYCLE_LIMIT=100"] + module.sources("model", "rtl")
                 + ["-o", simulation])
    assert result.returncode == 0, result.stderr
    with pytest.raises(module.LogicError, match="exited with 1"):
        module.run(["vvp", "-n", str(simulation)], tmp_path / "short.log", "the model bench")
    assert "did not finish within 100 clock cycles" in (tmp_path / "short.log").read_text()


def test_reset_bench_counts_a_register_without_reset(tmp_path):
    require_tools()
    module = load_bench()
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    result = run(["patch", "-p1", "-i", CASES / "logic_binary_not_reset.patch"], cwd=tmp_path)
    assert result.returncode == 0, result.stdout
    sources = [str(tmp_path / "rtl" / "ragscale_logic.sv") if word == str(module.RTL) else word
               for word in module.sources("reset", "rtl")]
    simulation = tmp_path / "reset.vvp"
    assert run(["iverilog"] + sources + ["-o", simulation]).returncode == 0
    module.run(["vvp", "-n", str(simulation)], tmp_path / "reset.log", "the reset bench")
    samples, unknowns = module.read_result(tmp_path / "reset.log", pattern("reset"))
    assert samples == 117 and unknowns > 0


def test_make_target_passes():
    require_tools()
    environment = dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
    print("make -f mk/logic.mk test-model-logic", flush=True)
    # Run make without its directory lines, which a make above it would add.
    result = subprocess.run(["make", "--no-print-directory", "-f", "mk/logic.mk", "test-model-logic"], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    print(result.stdout)
    print(result.stderr, file=sys.stderr)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr[-3000:]
    lines = result.stdout.splitlines()
    assert "failures = 0" in lines and "reset_unknowns = 0" in lines
    assert lines[-1] == "test-model-logic: passed"


# Routed netlist, held to the checks of the RTL

def place_routed(directory, routed_model="logic_model_pass.log", routed_reset="logic_reset_pass.log",
                 rtl_model="logic_model_pass.log", rtl_reset="logic_reset_pass.log"):
    place_logs(directory, {"model_rtl": rtl_model, "reset_rtl": rtl_reset,
                           "model_routed": routed_model, "reset_routed": routed_reset})


def test_routed_figures_pass(tmp_path):
    place_routed(tmp_path)
    assert load_bench().routed_figures(tmp_path) == (0, 0)


def test_routed_figures_take_the_routed_counts(tmp_path):
    place_routed(tmp_path, routed_model="logic_model_failures.log", routed_reset="logic_reset_unknowns.log")
    assert load_bench().routed_figures(tmp_path) == (2865, 112)


def test_routed_figures_leave_out_the_rtl_counts(tmp_path):
    place_routed(tmp_path, rtl_model="logic_model_failures.log", rtl_reset="logic_reset_unknowns.log")
    assert load_bench().routed_figures(tmp_path) == (0, 0)


def test_routed_truncated_log_fails(tmp_path):
    module = load_bench()
    place_routed(tmp_path, routed_model="logic_model_truncated.log")
    path = tmp_path / "model_routed.log"
    with pytest.raises(module.LogicError, match=re.escape(f"{path}:12: last line is not a result line")):
        module.routed_figures(tmp_path)


def test_routed_empty_log_fails(tmp_path):
    module = load_bench()
    place_routed(tmp_path)
    (tmp_path / "reset_routed.log").write_text("")
    with pytest.raises(module.LogicError, match=re.escape(f"{tmp_path / 'reset_routed.log'}: the log is empty")):
        module.routed_figures(tmp_path)


def test_routed_missing_log_fails(tmp_path):
    module = load_bench()
    place_routed(tmp_path)
    (tmp_path / "model_routed.log").unlink()
    with pytest.raises(module.LogicError, match="model_routed.log: cannot read the log"):
        module.routed_figures(tmp_path)


def test_routed_missing_reference_fails(tmp_path):
    module = load_bench()
    place_routed(tmp_path)
    (tmp_path / "reset_rtl.log").unlink()
    with pytest.raises(module.LogicError, match="reset_rtl.log: cannot read the log"):
        module.routed_figures(tmp_path)


@pytest.mark.parametrize("bench, line, message", [
    ("model", "ragscale_model_tb: 5729 checks, 0 failures", "5729 checks on the routed netlist, where the RTL gave 5730"),
    ("reset", "ragscale_reset_tb: 118 samples, 0 unknown outputs", "118 samples on the routed netlist, where the RTL gave 117"),
])
def test_routed_checks_must_match_the_rtl(tmp_path, bench, line, message):
    module = load_bench()
    place_routed(tmp_path)
    path = tmp_path / f"{bench}_routed.log"
    path.write_text(line + "\n")
    with pytest.raises(module.LogicError, match=re.escape(f"{path}: {message}")):
        module.routed_figures(tmp_path)


# Broken netlists in the routed view

@pytest.fixture(scope="module")
def gate_netlist():
    require_tools()
    environment = dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
    target = "build/logic/ragscale_logic.v"
    print(f"make -f mk/logic.mk {target}", flush=True)
    result = subprocess.run(["make", "--no-print-directory", "-f", "mk/logic.mk", target], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr[-3000:]
    return (ROOT / target).read_text()


def routed_run(directory, text, module=None):
    """Run both benches on the RTL and on a netlist in the routed view, and read the routed figures."""
    module = module or load_bench()
    netlist = Path(directory) / "routed.v"
    netlist.write_text(text)
    module.simulate(directory, "rtl")
    module.simulate(directory, module.ROUTED, netlist)
    return module.routed_figures(directory)


def flip_flop(name):
    return re.compile(r"  sky130_fd_sc_hd__dfrtp_1 \S+ \(\n(?:    \..*\n)*?    \.Q\(" + re.escape(name) + r"\),\n(?:    \..*\n)*?  \);\n")


def test_routed_view_passes_the_gate_netlist(gate_netlist, tmp_path):
    assert routed_run(tmp_path, gate_netlist) == (0, 0)


def test_routed_view_counts_a_lost_flip_flop(gate_netlist, tmp_path):
    text, count = flip_flop("binary_on[2]").subn("", gate_netlist)
    assert count == 1
    failures, unknowns = routed_run(tmp_path, text)
    assert failures > 0 and unknowns > 0


# The nominal model weighs every unary cell alike, so two unary outputs swapped
# would give the same currents. Two binary weights are swapped instead.
def test_routed_view_counts_two_swapped_outputs(gate_netlist, tmp_path):
    assert gate_netlist.count(".Q(binary_on[0])") == 1 and gate_netlist.count(".Q(binary_on[3])") == 1
    text = gate_netlist.replace(".Q(binary_on[0])", ".Q(swap)").replace(".Q(binary_on[3])", ".Q(binary_on[0])")
    text = text.replace(".Q(swap)", ".Q(binary_on[3])")
    assert text != gate_netlist
    failures, unknowns = routed_run(tmp_path, text)
    assert failures > 0 and unknowns == 0


def test_routed_view_counts_an_empty_module(gate_netlist, tmp_path):
    header = gate_netlist[:gate_netlist.index(");") + 2]
    ports = re.findall(r"^\s*((?:input|output)\b.*;)$", gate_netlist, re.MULTILINE)
    failures, unknowns = routed_run(tmp_path, header + "\n" + "\n".join(ports) + "\nendmodule\n")
    assert failures > 0 and unknowns > 0


def test_routed_view_fails_without_a_module(tmp_path):
    require_tools()
    module = load_bench()
    with pytest.raises(module.LogicError, match="iverilog for the model bench on routed exited with"):
        routed_run(tmp_path, "", module)
