#!/usr/bin/env python3
"""Stock flow bench."""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))

import flow_reports  # noqa: E402
import logic  # noqa: E402

FLOW = ROOT / "flow" / "flow.py"


def main():
    run_folder = os.environ.get("SIGNOFF_DIR", "")
    if not run_folder:
        print("flow bench: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    work = Path(run_folder) / "flow"

    # Run the flow, with its progress on stderr
    status = subprocess.run([sys.executable, str(FLOW), str(work)], stdout=sys.stderr).returncode
    if status != 0:
        print(f"flow bench: {FLOW.relative_to(ROOT)} exited with {status}", file=sys.stderr)
        return 1

    # Print the figures
    # The routed netlist's figures are read again from the logs, each bench held to
    # the RTL's count of checks, so an empty or cut log fails here.
    try:
        values = flow_reports.figures(work)
        failures, unknowns = logic.routed_figures(work / "routed")
    except (flow_reports.FlowReportError, logic.LogicError) as error:
        print(f"flow bench: {error}", file=sys.stderr)
        return 1
    for line in flow_reports.lines(values):
        print(line)
    print(f"routed_bench_failures = {failures}")
    print(f"routed_reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
