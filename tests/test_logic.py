# ragscale logic tests

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "logic"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_SPICE = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
TOOLS = ["make", "yosys", "iverilog", "vvp", "ngspice"]

PORTS = (["clk", "rst_n", "mode"] + [f"code_{b}" for b in range(10)]
         + [f"unary_on_{k}" for k in range(63)]
         + [f"binary_on_{b}" for b in range(4)] + ["ext_on", "vdd", "vss"])
POWER = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}


def require_tools():
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        pytest.fail(f"required tools not on PATH: {', '.join(missing)}")


def make(target, timeout):
    require_tools()
    environment = dict(os.environ, PDK_ROOT=str(PDK_ROOT))
    print(f"make -f mk/logic.mk {target}")
    try:
        result = subprocess.run(["make", "-f", "mk/logic.mk", target], cwd=ROOT,
                                env=environment, capture_output=True, text=True,
                                timeout=timeout)
    except subprocess.TimeoutExpired:
        pytest.fail(f"make {target} did not finish within {timeout} s")
    print(result.stdout)
    print(result.stderr, file=sys.stderr)
    if result.returncode != 0:
        pytest.fail(f"make {target} exited with {result.returncode}:\n"
                    f"{result.stdout[-3000:]}\n{result.stderr[-3000:]}")
    return result.stdout


def summary(output):
    match = re.search(r"^(\d+) passed, (\d+) failed$", output, re.MULTILINE)
    assert match, "no 'N passed, N failed' line in the output"
    return int(match.group(1)), int(match.group(2))


def spice_cells(path):
    """Return {cell: pins} from a SPICE library, joining continuation lines."""
    cells = {}
    for line in joined_lines(path):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            cells[words[1]] = [word for word in words[2:] if "=" not in word]
    return cells


def joined_lines(path):
    lines = []
    for raw in path.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return lines


@pytest.fixture(scope="module")
def netlists():
    make("logic", timeout=600)
    gates = BUILD / "ragscale_logic.v"
    spice = BUILD / "ragscale_logic.spice"
    assert gates.is_file(), f"{gates} was not written"
    assert spice.is_file(), f"{spice} was not written"
    return gates, spice


def test_tools_present():
    require_tools()


def test_spice_netlist(netlists):
    _, spice = netlists
    assert KIT_SPICE.is_file(), f"{KIT_SPICE} not found"
    kit = spice_cells(KIT_SPICE)
    text = spice.read_text()
    assert not re.search(r"[\[\]\\]", text), "bus brackets or backslashes in node names"
    assert not re.search(r"^\s*\.(include|lib)\b", text, re.IGNORECASE | re.MULTILINE)
    assert not re.search(r"\bm\s*=", text, re.IGNORECASE)

    lines = [line for line in joined_lines(spice) if line and not line.startswith("*")]
    subckts = [line for line in lines if line.lower().startswith(".subckt")]
    assert len(subckts) == 1
    assert subckts[0].split()[1:] == ["ragscale_logic"] + PORTS

    counts = {}
    drivers = {}
    for line in lines:
        words = line.split()
        if not words[0].upper().startswith("X"):
            continue
        kind = words[-1]
        nodes = words[1:-1]
        assert kind.startswith("sky130_fd_sc_hd__"), line
        assert kind in kit, f"{kind} is not in the kit"
        pins = kit[kind]
        assert len(nodes) == len(pins), line
        for pin, node in zip(pins, nodes):
            if pin in POWER:
                assert node == POWER[pin], f"{words[0]} {pin} on {node}"
        counts[kind] = counts.get(kind, 0) + 1
        drivers[nodes[-1]] = (kind, dict(zip(pins, nodes)))

    print("cells:", counts)
    assert counts.get("sky130_fd_sc_hd__dfrtp_1") == 67
    latches = [kind for kind in counts if re.match(r"sky130_fd_sc_hd__(dl|sdl)", kind)]
    assert not latches, f"latches in the netlist: {latches}"

    kind, pins = drivers["ext_on"]
    assert re.match(r"sky130_fd_sc_hd__(buf|clkbuf)_", kind), f"ext_on is driven by {kind}"
    assert pins["A"] == "mode"
    for output in PORTS[13:-3]:
        kind, pins = drivers[output]
        assert kind == "sky130_fd_sc_hd__dfrtp_1", f"{output} is driven by {kind}"
        assert pins["CLK"] == "clk" and pins["RESET_B"] == "rst_n"


def test_cell_report(netlists):
    report = (BUILD / "ragscale_logic.cells").read_text()
    print(report)
    total = re.search(r"^total\s+(\d+)\s+(\d+)$", report, re.MULTILINE)
    assert total, "no total line in the cell report"
    assert int(total.group(1)) > 67 and int(total.group(2)) > 0


def test_rtl_bench():
    output = make("test-logic-rtl", timeout=300)
    passed, failed = summary(output)
    assert failed == 0 and passed > 5000
    assert re.search(r"^reset unknowns: 0$", output, re.MULTILINE)


def test_gate_bench(netlists):
    output = make("test-logic-gates", timeout=600)
    passed, failed = summary(output)
    assert failed == 0 and passed > 5000
    assert re.search(r"^reset unknowns: 0$", output, re.MULTILINE)


def test_spice_smoke(netlists):
    output = make("test-logic-spice", timeout=1500)
    passed, failed = summary(output)
    assert failed == 0 and passed > 0


def test_netlist_script_rejects_missing_kit(netlists, tmp_path):
    missing = tmp_path / "nokit" / "sky130_fd_sc_hd.spice"
    result = subprocess.run(
        [sys.executable, "logic/spice_netlist.py", str(BUILD / "ragscale_logic.json"),
         str(tmp_path / "out.spice"), "--kit", str(missing)],
        cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert str(missing) in result.stderr


def test_netlist_script_names_garbled_json(tmp_path):
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"modules": {\n  "ragscale_logic": [\n')
    result = subprocess.run(
        [sys.executable, "logic/spice_netlist.py", str(garbled),
         str(tmp_path / "out.spice"), "--kit", str(KIT_SPICE)],
        cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert f"{garbled}:3" in result.stderr
