# Stock flow reports and scripts

import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import flow_reports

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
TIMING = ROOT / "flow" / "timing.tcl"
NETLIST = ROOT / "flow" / "netlist.tcl"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
SLOW_LIBERTY = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib"


def case(name):
    return CASES / f"flow_{name}"


def work_folder(tmp_path, drc="drc_clean.rpt", route="route_clean.json",
                slow="timing_slow.rpt", fast="timing_fast.rpt"):
    """Lay out a finished flow's reports from the cases."""
    reports = tmp_path / "reports" / flow_reports.STAGE
    logs = tmp_path / "logs" / flow_reports.STAGE
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    shutil.copy(case(drc), reports / "5_route_drc.rpt")
    shutil.copy(case(route), logs / "5_2_route.json")
    shutil.copy(case(slow), tmp_path / "timing_slow.rpt")
    shutil.copy(case(fast), tmp_path / "timing_fast.rpt")
    return tmp_path


# Timing reports

def test_timing_known_answer():
    timing = flow_reports.read_timing(case("timing_slow.rpt"), "slow")
    assert timing == {"setup_slack_ns": pytest.approx(2.1242, abs=1e-6),
                      "hold_slack_ns": pytest.approx(0.9267, abs=1e-6)}


def test_timing_negative_slack_keeps_its_sign():
    timing = flow_reports.read_timing(case("timing_negative.rpt"), "slow")
    assert timing["setup_slack_ns"] == pytest.approx(-0.3125, abs=1e-6)
    assert timing["hold_slack_ns"] == pytest.approx(-0.0410, abs=1e-6)


@pytest.mark.parametrize("name, message", [
    ("timing_garbled_value.rpt", ":4: hold_slack_ns '0.92.67' is not a number"),
    ("timing_garbled_line.rpt", ":3: unreadable line 'worst slack 2.1242'"),
    ("timing_no_hold.rpt", ":3: report ends without a hold_slack_ns line"),
    ("timing_unconstrained.rpt", ":3: setup_slack_ns 1000000000000000019884624838656.0000 is not a timed slack"),
    ("timing_duplicate.rpt", ":5: second hold_slack_ns line"),
])
def test_timing_bad_report_names_file_and_line(name, message):
    with pytest.raises(flow_reports.FlowReportError) as error:
        flow_reports.read_timing(case(name), "slow")
    assert str(error.value).startswith(str(case(name)))
    assert message in str(error.value)


def test_timing_wrong_corner():
    with pytest.raises(flow_reports.FlowReportError, match=r"flow_timing_fast\.rpt:1: report of corner 'fast'"):
        flow_reports.read_timing(case("timing_fast.rpt"), "slow")


def test_timing_missing_report(tmp_path):
    with pytest.raises(flow_reports.FlowReportError, match=r"timing_slow\.rpt: missing timing report"):
        flow_reports.read_timing(tmp_path / "timing_slow.rpt", "slow")


# Route violations

def test_route_clean_takes_the_final_count():
    assert flow_reports.route_violations(case("drc_clean.rpt"), case("route_clean.json")) == 0


def test_route_three_violations():
    assert flow_reports.count_drc_report(case("drc_three.rpt")) == 3
    assert flow_reports.route_violations(case("drc_three.rpt"), case("route_three.json")) == 3


@pytest.mark.parametrize("drc, route", [("drc_clean.rpt", "route_three.json"),
                                        ("drc_three.rpt", "route_clean.json")])
def test_route_report_and_metrics_must_agree(drc, route):
    with pytest.raises(flow_reports.FlowReportError, match="violations, but"):
        flow_reports.route_violations(case(drc), case(route))


@pytest.mark.parametrize("name, message", [
    ("drc_garbled.rpt", ":3: unreadable line 'Short on met1 at (9.36, 14.72)'"),
    ("drc_orphan_detail.rpt", ":1: unreadable line 'srcs: net:_001_ net:net96'"),
])
def test_drc_garbled_report(name, message):
    with pytest.raises(flow_reports.FlowReportError) as error:
        flow_reports.count_drc_report(case(name))
    assert str(error.value).startswith(str(case(name)))
    assert message in str(error.value)


@pytest.mark.parametrize("name, message", [
    ("route_garbled.json", ":3: not JSON"),
    ("route_no_metric.json", ":3: no detailedroute__route__drc_errors entry"),
    ("route_fraction.json", ":3: detailedroute__route__drc_errors is 2.5, not a count"),
])
def test_route_garbled_metrics(name, message):
    with pytest.raises(flow_reports.FlowReportError) as error:
        flow_reports.read_route_metric(case(name))
    assert str(error.value).startswith(str(case(name)))
    assert message in str(error.value)


def test_route_missing_report(tmp_path):
    with pytest.raises(flow_reports.FlowReportError, match=r"5_route_drc\.rpt: missing DRC report"):
        flow_reports.route_violations(tmp_path / "5_route_drc.rpt", case("route_clean.json"))


# Figures of a work folder

def test_figures_keep_each_corner_apart(tmp_path):
    values = flow_reports.figures(work_folder(tmp_path))
    assert values == {
        "route_violations": 0,
        "setup_slack_slow_ns": pytest.approx(2.1242, abs=1e-6),
        "hold_slack_slow_ns": pytest.approx(0.9267, abs=1e-6),
        "setup_slack_fast_ns": pytest.approx(3.7249, abs=1e-6),
        "hold_slack_fast_ns": pytest.approx(0.3184, abs=1e-6),
    }
    assert flow_reports.lines(values) == [
        "route_violations = 0",
        "setup_slack_slow_ns = 2.1242",
        "hold_slack_slow_ns = 0.9267",
        "setup_slack_fast_ns = 3.7249",
        "hold_slack_fast_ns = 0.3184",
    ]


def test_figures_print_negative_slack_and_violations(tmp_path):
    values = flow_reports.figures(work_folder(tmp_path, drc="drc_three.rpt", route="route_three.json",
                                              slow="timing_negative.rpt"))
    printed = flow_reports.lines(values)
    assert printed[0] == "route_violations = 3"
    assert printed[1:3] == ["setup_slack_slow_ns = -0.3125", "hold_slack_slow_ns = -0.0410"]


def test_figures_swapped_corner_reports_fail(tmp_path):
    with pytest.raises(flow_reports.FlowReportError, match="report of corner 'fast'"):
        flow_reports.figures(work_folder(tmp_path, slow="timing_fast.rpt", fast="timing_slow.rpt"))


# Timing script on two flip-flops

def require_openroad():
    if shutil.which("openroad") is None:
        pytest.fail("openroad is not on PATH")
    flow_home = os.environ.get("FLOW_HOME", "")
    lef = Path(flow_home) / "platforms" / "sky130hd" / "lef"
    if not flow_home or not lef.is_dir():
        pytest.fail(f"FLOW_HOME ({flow_home or 'not set'}) has no sky130hd LEF folder")
    if not SLOW_LIBERTY.is_file():
        pytest.fail(f"missing kit library {SLOW_LIBERTY}")
    return lef


@pytest.fixture(scope="module")
def pair_odb(tmp_path_factory):
    lef = require_openroad()
    folder = tmp_path_factory.mktemp("flow_pair")
    script = folder / "build.tcl"
    script.write_text(f"read_lef {lef}/sky130_fd_sc_hd.tlef\n"
                      f"read_lef {lef}/sky130_fd_sc_hd_merged.lef\n"
                      f"read_verilog {case('pair.v')}\n"
                      "link_design pair\n"
                      f"write_db {folder}/pair.odb\n")
    print("openroad: writing the two flip-flop database")
    result = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", str(script)],
                            capture_output=True, text=True, timeout=120)
    if result.returncode != 0:
        pytest.fail(f"openroad could not write the test database:\n{result.stdout[-2000:]}")
    return folder / "pair.odb"


def time_pair(odb, period, input_min, report):
    settings = {
        "PAIR_PERIOD": str(period),
        "PAIR_INPUT_MIN": str(input_min),
        "RAGSCALE_CORNER": "slow",
        "RAGSCALE_LIBERTY": str(SLOW_LIBERTY),
        "RAGSCALE_ODB": str(odb),
        "RAGSCALE_SPEF": str(case("pair.spef")),
        "RAGSCALE_SDC": str(case("pair.sdc")),
        "RAGSCALE_REPORT": str(report),
    }
    print(f"openroad: timing the pair at {period} ns, input hold delay {input_min} ns")
    return subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", "-threads", "1", str(TIMING)],
                          env=dict(os.environ, **settings), capture_output=True, text=True, timeout=120)


def test_timing_script_reports_in_ns(pair_odb, tmp_path):
    slacks = {}
    for period, input_min in ((10.0, 0.0), (4.0, 0.0), (0.5, -5.0)):
        report = tmp_path / f"timing_{period}.rpt"
        result = time_pair(pair_odb, period, input_min, report)
        assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
        slacks[period] = flow_reports.read_timing(report, "slow")

    # a period 6 ns longer gives exactly 6 ns more setup slack
    assert slacks[10.0]["setup_slack_ns"] - slacks[4.0]["setup_slack_ns"] == pytest.approx(6.0, abs=1e-3)
    assert slacks[10.0]["setup_slack_ns"] > 0

    # an input that may change 5 ns before the edge takes 5 ns of hold slack
    assert slacks[4.0]["hold_slack_ns"] - slacks[0.5]["hold_slack_ns"] == pytest.approx(5.0, abs=1e-3)
    assert slacks[0.5]["setup_slack_ns"] < 0
    assert slacks[0.5]["hold_slack_ns"] < 0


def test_timing_script_missing_database(tmp_path):
    require_openroad()
    missing = tmp_path / "missing.odb"
    result = time_pair(missing, 10.0, 0.0, tmp_path / "timing.rpt")
    assert result.returncode != 0
    assert f"missing file {missing}" in result.stdout + result.stderr
    assert not (tmp_path / "timing.rpt").exists()


# Netlist script on two flip-flops

def write_pair_netlist(odb, netlist):
    settings = {"RAGSCALE_ODB": str(odb), "RAGSCALE_NETLIST": str(netlist)}
    print(f"openroad: writing the netlist of {odb.name}")
    return subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", "-threads", "1", str(NETLIST)],
                          env=dict(os.environ, **settings), capture_output=True, text=True, timeout=120)


def test_netlist_script_writes_every_instance_without_supplies(pair_odb, tmp_path):
    netlist = tmp_path / "pair.v"
    result = write_pair_netlist(pair_odb, netlist)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert "wrote 2 instances of pair.odb" in result.stdout
    text = netlist.read_text()
    assert re.search(r"^module pair \(", text, re.MULTILINE)
    assert len(re.findall(r"^\s*sky130_fd_sc_hd__dfxtp_1 (first|second) ", text, re.MULTILINE)) == 2
    assert ".Q(middle)" in text and ".D(middle)" in text
    assert "VPWR" not in text and "VGND" not in text


def test_netlist_script_missing_database(tmp_path):
    require_openroad()
    missing = tmp_path / "missing.odb"
    result = write_pair_netlist(missing, tmp_path / "pair.v")
    assert result.returncode != 0
    assert f"missing file {missing}" in result.stdout + result.stderr
    assert not (tmp_path / "pair.v").exists()


def test_netlist_script_needs_its_output(pair_odb, tmp_path):
    result = write_pair_netlist(pair_odb, "")
    assert result.returncode != 0
    assert "RAGSCALE_NETLIST is not set" in result.stdout + result.stderr


# Flow script and bench

def test_flow_refuses_a_work_folder_in_the_sources():
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "flow.py"), str(ROOT / "flow" / "work")],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "lies in the source tree outside build/" in result.stderr
    assert not (ROOT / "flow" / "work").exists()


def test_flow_refuses_a_work_folder_in_flow_home(tmp_path):
    flow_home = tmp_path / "orfs"
    flow_home.mkdir()
    (flow_home / "Makefile").write_text("all:\n\tfalse\n")
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "flow.py"), str(flow_home / "work")],
                            env=dict(os.environ, FLOW_HOME=str(flow_home)),
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "lies inside FLOW_HOME" in result.stderr


def test_bench_fails_without_a_run_folder():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "flow.py")], env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "SIGNOFF_DIR is not set" in result.stderr
    assert result.stdout == ""


def test_bench_fails_when_the_flow_fails(tmp_path):
    flow_home = tmp_path / "nokit"
    flow_home.mkdir()
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "flow.py")],
                            env=dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run"), FLOW_HOME=str(flow_home)),
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "holds no stock flow Makefile" in result.stderr
    assert "flow/flow.py exited with 1" in result.stderr
    assert result.stdout == ""


# Bench figures from a finished work folder

def load_flow_bench():
    spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def finished_bench(tmp_path, monkeypatch, routed_model="logic_model_pass.log",
                   routed_reset="logic_reset_pass.log"):
    """Lay out a finished flow with its routed logs, and stand a script that does nothing in for the flow."""
    work = work_folder(tmp_path / "run" / "flow")
    routed = work / "routed"
    routed.mkdir()
    for name, source in {"model_rtl": "logic_model_pass.log", "reset_rtl": "logic_reset_pass.log",
                         "model_routed": routed_model, "reset_routed": routed_reset}.items():
        shutil.copy(CASES / source, routed / f"{name}.log")
    finished = tmp_path / "finished.py"
    finished.write_text("print('flow: already run')\n")
    module = load_flow_bench()
    monkeypatch.setattr(module, "FLOW", finished)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    return module


def test_bench_prints_the_routed_figures(tmp_path, monkeypatch, capfd):
    module = finished_bench(tmp_path, monkeypatch, routed_model="logic_model_failures.log",
                            routed_reset="logic_reset_unknowns.log")
    assert module.main() == 0
    printed = [line for line in capfd.readouterr().out.splitlines() if " = " in line]
    assert printed[-2:] == ["routed_bench_failures = 2865", "routed_reset_unknowns = 112"]
    assert printed[0] == "route_violations = 0"


@pytest.mark.parametrize("routed, case_name, message", [
    ("model", "logic_model_truncated.log", "model_routed.log:12: last line is not a result line"),
    ("reset", "logic_model_pass.log", "reset_routed.log:14: last line is not a result line"),
])
def test_bench_refuses_a_cut_or_wrong_routed_log(tmp_path, monkeypatch, capfd, routed, case_name, message):
    module = finished_bench(tmp_path, monkeypatch, **{f"routed_{routed}": case_name})
    assert module.main() == 1
    output = capfd.readouterr()
    assert message in output.err
    assert " = " not in output.out


def test_bench_refuses_an_empty_routed_log(tmp_path, monkeypatch, capfd):
    module = finished_bench(tmp_path, monkeypatch)
    (tmp_path / "run" / "flow" / "routed" / "model_routed.log").write_text("")
    assert module.main() == 1
    output = capfd.readouterr()
    assert "model_routed.log: the log is empty" in output.err
    assert " = " not in output.out
