#!/usr/bin/env python3
"""Transistor-level smoke run of the ragscale logic netlist in ngspice."""

import argparse
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

VDD = 1.8
PERIOD = 200.0
EDGE = 1.0
MARGIN = 0.1 * VDD

# The clock rises at 100 ns + k * PERIOD. Inputs change 50 ns after each falling
# edge to keep data edges clear of both clock edges.
RESET_RELEASE = 250.0
FIRST_VECTOR = 350.0
SAMPLE_AFTER = 40.0

# Apply one mode and code per clock period
START = (1, 0x3FF)
VECTORS = [
    (1, 0x2D6),
    (1, 0x008),
    (0, 0x3A5),
    (0, 0x2FF),
    (0, 0x310),
    (1, 0x310),
]
FIRST_EDGE = FIRST_VECTOR + PERIOD - 50.0
STOP = FIRST_EDGE + PERIOD * (len(VECTORS) - 1) + SAMPLE_AFTER + 10.0


def fail(message):
    print(f"spice_smoke: error: {message}", file=sys.stderr)
    sys.exit(2)


def expected_outputs(mode, code):
    selected = code if mode else code & 0xFF
    count = selected >> 4
    levels = {f"unary_on_{k}": int(k < count) for k in range(63)}
    levels.update({f"binary_on_{b}": (selected >> b) & 1 for b in range(4)})
    return levels


def input_levels(mode, code, reset):
    levels = {"rst_n": reset, "mode": mode}
    levels.update({f"code_{b}": (code >> b) & 1 for b in range(10)})
    return levels


def input_sources():
    """PWL sources for every data input, each changing with a 1 ns edge."""
    schedule = [(0.0, input_levels(*START, 0)),
                (RESET_RELEASE, input_levels(*START, 1))]
    for index, vector in enumerate(VECTORS):
        schedule.append((FIRST_VECTOR + PERIOD * index, input_levels(*vector, 1)))

    lines = []
    for name in schedule[0][1]:
        points = [(0.0, schedule[0][1][name])]
        for at, levels in schedule[1:]:
            if levels[name] != points[-1][1]:
                points.append((at, points[-1][1]))
                points.append((at + EDGE, levels[name]))
        text = " ".join(f"{t:g}n {level * VDD:g}" for t, level in points)
        lines.append(f"V{name} {name}_drive 0 PWL({text})")
        lines.append(f"R{name} {name}_drive {name} 1k")
    return lines


def checks():
    """(label, time in ns, expected levels) for every sampling point."""
    points = [("reset", RESET_RELEASE - 10.0, expected_outputs(1, 0) | {"ext_on": START[0]}),
              ("start", FIRST_EDGE - PERIOD + SAMPLE_AFTER,
               expected_outputs(*START) | {"ext_on": START[0]})]
    previous = START
    for index, vector in enumerate(VECTORS):
        edge = FIRST_EDGE + PERIOD * index
        points.append((f"v{index}_hold", edge - 10.0,
                       expected_outputs(*previous) | {"ext_on": vector[0]}))
        points.append((f"v{index}", edge + SAMPLE_AFTER,
                       expected_outputs(*vector) | {"ext_on": vector[0]}))
        previous = vector
    return points


def write_deck(path, pdk_root, netlist):
    ports = (["clk", "rst_n", "mode"] + [f"code_{b}" for b in range(10)]
             + [f"unary_on_{k}" for k in range(63)]
             + [f"binary_on_{b}" for b in range(4)] + ["ext_on", "vdd", "vss"])
    outputs = ports[13:-2]
    models = pdk_root / "sky130A/libs.tech/combined/sky130.lib.spice"
    cells = pdk_root / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    for required in (models, cells, netlist):
        if not required.is_file():
            fail(f"{required}: file not found")

    # Use Gear integration to avoid the trapezoidal ringing seen on flip-flop outputs
    deck = [
        "* ragscale_logic transistor-level smoke test",
        f".lib {models} tt",
        f".include {cells}",
        f".include {netlist.resolve()}",
        ".temp 27",
        ".option klu method=gear",
        "",
        f"Vvdd vdd 0 {VDD}",
        "Vvss vss 0 0",
        "",
        "Xdut " + " ".join(ports) + " ragscale_logic",
        "",
        f"Vclk clk_drive 0 PULSE(0 {VDD} {PERIOD / 2:g}n {EDGE:g}n {EDGE:g}n "
        f"{PERIOD / 2 - EDGE:g}n {PERIOD:g}n)",
        "Rclk clk_drive clk 1k",
    ]
    deck += input_sources()
    deck.append("")
    deck += [f"C{name} {name} 0 5f" for name in outputs]

    control = [
        "",
        ".control",
        "set num_threads=1",
        "save " + " ".join(outputs),
        f"tran 1n {STOP:g}n",
        "rusage all",
    ]
    for label, at, levels in checks():
        for name in levels:
            control.append(f"meas tran {label}__{name} find v({name}) at={at:g}n")
    control += ["quit", ".endc", ".end", ""]
    path.write_text("\n".join(deck + control))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", type=Path, default=Path("build/logic/ragscale_logic.spice"))
    parser.add_argument("--out", type=Path, default=Path("build/logic/smoke"))
    parser.add_argument("--timeout", type=float, default=900.0)
    args = parser.parse_args()

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        fail("environment variable PDK_ROOT is not set")
    pdk_root = Path(pdk_root)

    args.out.mkdir(parents=True, exist_ok=True)
    deck = args.out / "ragscale_logic_smoke.spice"
    log = args.out / "ngspice.log"
    write_deck(deck, pdk_root, args.netlist)
    # The kit's models need ngspice's HSPICE compatibility mode
    (args.out / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    print(f"spice_smoke: running ngspice on {deck}, tt corner, {STOP:g} ns")

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    started = time.monotonic()
    try:
        with log.open("w") as output:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=args.out, env=environment,
                                    stdout=output, stderr=subprocess.STDOUT,
                                    timeout=args.timeout)
    except FileNotFoundError:
        fail("ngspice not found on PATH")
    except subprocess.TimeoutExpired:
        fail(f"ngspice did not finish within {args.timeout:g} s, see {log}")
    wall = time.monotonic() - started
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if result.returncode != 0:
        fail(f"ngspice exited with {result.returncode}, see {log}")
    transcript = log.read_text()

    measured = {}
    for match in re.finditer(r"^(\w+__\w+)\s*=\s*([-+0-9.eE]+)", transcript, re.MULTILINE):
        measured[match.group(1).lower()] = float(match.group(2))
    analysis = re.search(r"Transient analysis time\s*=\s*([0-9.eE+-]+)", transcript)

    passed = 0
    failed = 0
    for label, at, levels in checks():
        wrong = []
        for name, level in levels.items():
            key = f"{label}__{name}".lower()
            if key not in measured:
                failed += 1
                wrong.append(f"{name} not measured")
                continue
            value = measured[key]
            good = value >= VDD - MARGIN if level else value <= MARGIN
            if good:
                passed += 1
            else:
                failed += 1
                wrong.append(f"{name}={value:.3f} V, expected {'high' if level else 'low'}")
        status = "ok" if not wrong else "FAIL " + ", ".join(wrong[:6])
        print(f"spice_smoke: {label:>8} at {at:6.0f} ns, {len(levels)} outputs: {status}")

    print(f"spice_smoke: ngspice CPU time {cpu:.1f} s for {STOP:g} ns simulated "
          f"(wall {wall:.1f} s"
          + (f", transient analysis {float(analysis.group(1)):.1f} s)" if analysis else ")"))
    print(f"{passed} passed, {failed} failed")
    return 0 if failed == 0 and passed > 0 else 1


if __name__ == "__main__":
    sys.exit(main())
