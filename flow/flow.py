#!/usr/bin/env python3
"""ragscale logic through the stock OpenROAD flow."""

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))

import flow_reports  # noqa: E402
import logic  # noqa: E402

CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "ragscale_logic.sdc"
TIMING = ROOT / "flow" / "timing.tcl"
NETLIST_SCRIPT = ROOT / "flow" / "netlist.tcl"
NETLIST = "ragscale_logic_routed.v"
SIMULATION = "routed"
TOOLS = ["make", "yosys", "openroad", "klayout", "iverilog", "vvp"]
LIBRARIES = {"slow": "SLOW_LIB_FILES", "fast": "FAST_LIB_FILES"}
FLOW_FOLDERS = ["logs", "objects", "reports", "results"]


class FlowError(Exception):
    pass


def environment():
    """Return the stock flow's home, after checking the tools and the kit."""
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise FlowError(f"tools not on PATH: {', '.join(missing)}")
    flow_home = os.environ.get("FLOW_HOME", "")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError(f"FLOW_HOME ({flow_home or 'not set'}) holds no stock flow Makefile")
    pdk_root = os.environ.get("PDK_ROOT", "")
    if not pdk_root or not (Path(pdk_root) / "sky130A").is_dir():
        raise FlowError(f"PDK_ROOT ({pdk_root or 'not set'}) holds no sky130A")
    return Path(flow_home).resolve()


def check_work(work, flow_home):
    if work.is_relative_to(flow_home):
        raise FlowError(f"work folder {work} lies inside FLOW_HOME {flow_home}")
    if work.is_relative_to(ROOT) and not work.is_relative_to(ROOT / "build"):
        raise FlowError(f"work folder {work} lies in the source tree outside build/")


def clear(work):
    for name in FLOW_FOLDERS + [SIMULATION]:
        shutil.rmtree(work / name, ignore_errors=True)
    for name in (NETLIST, "netlist.log"):
        (work / name).unlink(missing_ok=True)
    for corner in LIBRARIES:
        for suffix in ("rpt", "paths", "log"):
            (work / f"timing_{corner}.{suffix}").unlink(missing_ok=True)


def make_command(flow_home, work, *targets):
    return ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={work}", *targets]


def config_file(flow_home, work, name):
    """Return the one file that the configuration gives a variable, as the flow sees it."""
    result = subprocess.run(make_command(flow_home, work, f"print-{name}"), cwd=work,
                            capture_output=True, text=True)
    values = [line.split(":", 1)[1].split() for line in result.stdout.splitlines()
              if line.startswith(f"{name}:")]
    if result.returncode != 0 or len(values) != 1 or len(values[0]) != 1:
        raise FlowError(f"{CONFIG}: {name} does not name exactly one file "
                        f"(make print-{name} exited with {result.returncode}: "
                        f"{result.stdout.strip()[-500:]} {result.stderr.strip()[-500:]})")
    path = Path(values[0][0])
    if not path.is_file():
        raise FlowError(f"{CONFIG}: {name} names a missing file {path}")
    return path


def run_flow(flow_home, work):
    log_path = work / "flow.log"
    print(f"flow: running the stock flow into {work}, log in {log_path}", flush=True)
    with open(log_path, "w") as log:
        process = subprocess.Popen(make_command(flow_home, work), cwd=work, text=True,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        for line in process.stdout:
            log.write(line)
            if line.startswith("Running "):
                print(f"flow: {line.strip()}", flush=True)
        status = process.wait()
    if status != 0:
        tail = log_path.read_text().splitlines()[-30:]
        raise FlowError("stock flow exited with {}, last lines of {}:\n{}".format(
            status, log_path, "\n".join(tail)))


def time_corner(work, corner, liberty):
    results = work / "results" / flow_reports.STAGE
    report = work / f"timing_{corner}.rpt"
    log_path = work / f"timing_{corner}.log"
    settings = {
        "RAGSCALE_CORNER": corner,
        "RAGSCALE_LIBERTY": str(liberty),
        "RAGSCALE_ODB": str(results / "6_final.odb"),
        "RAGSCALE_SPEF": str(results / "6_final.spef"),
        "RAGSCALE_SDC": str(SDC),
        "RAGSCALE_REPORT": str(report),
    }
    print(f"flow: timing the routed design at the {corner} corner ({liberty.name})", flush=True)
    with open(log_path, "w") as log:
        status = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", "-threads", "1",
                                 str(TIMING)], cwd=work, env=dict(os.environ, **settings),
                                stdout=log, stderr=subprocess.STDOUT).returncode
    if status != 0 or not report.is_file():
        tail = log_path.read_text().splitlines()[-20:]
        raise FlowError("timing at the {} corner exited with {}, last lines of {}:\n{}".format(
            corner, status, log_path, "\n".join(tail)))


def write_netlist(work):
    netlist = work / NETLIST
    log_path = work / "netlist.log"
    settings = {
        "RAGSCALE_ODB": str(work / "results" / flow_reports.STAGE / "6_final.odb"),
        "RAGSCALE_NETLIST": str(netlist),
    }
    print(f"flow: writing the routed netlist {netlist}", flush=True)
    with open(log_path, "w") as log:
        status = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", "-threads", "1",
                                 str(NETLIST_SCRIPT)], cwd=work, env=dict(os.environ, **settings),
                                stdout=log, stderr=subprocess.STDOUT).returncode
    if status != 0 or not netlist.is_file() or netlist.stat().st_size == 0:
        tail = log_path.read_text().splitlines()[-20:]
        raise FlowError("writing the routed netlist exited with {}, last lines of {}:\n{}".format(
            status, log_path, "\n".join(tail)))
    return netlist


def simulate_routed(work, netlist):
    """Run the logic benches on the RTL and on the routed netlist, and return the routed figures."""
    folder = work / SIMULATION
    folder.mkdir()
    logic.simulate(folder, "rtl")
    logic.simulate(folder, logic.ROUTED, netlist)
    return logic.routed_figures(folder)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", type=Path, help="work folder, created if missing and emptied of earlier runs")
    arguments = parser.parse_args(argv)
    work = arguments.work.resolve()
    try:
        flow_home = environment()
        check_work(work, flow_home)
        work.mkdir(parents=True, exist_ok=True)
        clear(work)

        # Route the logic
        libraries = {corner: config_file(flow_home, work, name) for corner, name in LIBRARIES.items()}
        run_flow(flow_home, work)

        # Time each corner alone
        for corner, liberty in libraries.items():
            time_corner(work, corner, liberty)

        # Simulate the routed netlist
        failures, unknowns = simulate_routed(work, write_netlist(work))

        # Read the figures back
        values = flow_reports.figures(work)
    except (FlowError, flow_reports.FlowReportError, logic.LogicError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"flow: {values['route_violations']} detailed-route violations")
    for corner in flow_reports.CORNERS:
        print(f"flow: {corner} corner, worst setup slack {values[f'setup_slack_{corner}_ns']:.4f} ns, "
              f"worst hold slack {values[f'hold_slack_{corner}_ns']:.4f} ns")
    print(f"flow: routed netlist, {failures} bench failures, {unknowns} unknown outputs after reset")
    return 0


if __name__ == "__main__":
    sys.exit(main())
