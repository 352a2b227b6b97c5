# ragscale DC benches of the core: the deck lines that they share
#
# The linearity and model benches drive the core's register inputs from
# behavioural sources and sweep them at DC. Both read the same core, reference,
# terminations and loads, and both leave HSPICE compatibility after the netlist
# is read.

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORE = ROOT / "build" / "spice" / "ragscale_core.spice"
FRONT_END = ROOT / "benches" / "front_end.spice"

PORTS = " ".join(["iref", "ext_on"] + [f"unary_on_{k}" for k in range(63)]
                 + [f"binary_on_{j}" for j in range(4)] + ["outp_core", "outn_core", "vdd", "0"])


def circuit(title, header, netlist):
    """Return the deck's title, includes, supply, reference, core, terminations and loads."""
    return [
        f"* {title}",
        f".include {header}",
        f".include {netlist}",
        f".include {CORE}",
        f".include {FRONT_END}",
        "",
        "* supply and reference",
        "vdd vdd 0 {vdd}",
        "iref_source vdd iref 250n",
        "rref_source vdd iref 100G",
        "",
        "* core",
        "xcore " + PORTS + " ragscale_core",
        "",
        "* terminations and front-end loads",
        "vmeas_p outp_core outp 0",
        "vmeas_n outn_core outn 0",
        "xterm_p outp 0 ragscale_term",
        "xterm_n outn 0 ragscale_term",
        "xload_p outp 0 front_end_load",
        "xload_n outn 0 front_end_load",
    ]


def control_start(directory):
    """Return the first lines of the control block, up to the first analysis."""
    return [
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        # Leave HSPICE compatibility once the netlist is read. In that mode
        # ngspice solves every DC point from scratch through gmin stepping,
        # about 260 Newton iterations a point on this core, while a plain
        # sweep starts each point from the last. The flags are set whenever
        # a file is read, so an empty script carries the new setting.
        "set ngbehavior=ps",
        f"source {directory}/compat.txt",
        "option klu",
    ]


def write_compat(directory, bench):
    """Write the empty script that control_start reads to reset the compatibility flags."""
    (Path(directory) / "compat.txt").write_text(
        f"*ng_script\n.control\necho {bench}: compatibility flags reset\n.endc\n")


def missing_inputs():
    """Return the built or committed files that the decks include and that are missing."""
    return [path for path in (CORE, FRONT_END) if not path.is_file()]
