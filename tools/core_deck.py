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

BINARY_BITS = 4


def sweep_labels(unary_count):
    """Return the cell state at each point of a step sweep.

    Every point differs from the one before it by exactly one driver. A flip
    costs about 20 Newton iterations, and a point whose continuation fails
    costs about ten times that in gmin stepping, which happens more often
    where several drivers flip at once. Each binary weight is therefore taken
    alone between two zero points, and the unary cells follow in sequence
    order.
    """
    labels = ["zero"]
    for bit in range(BINARY_BITS):
        labels += [f"b{bit}", "zero"]
    return labels + [f"u{n}" for n in range(1, unary_count + 1)]


def driver_sources(binary_all=False):
    """Return the behavioural driver inputs, each as a function of v(step).

    Unary cell k is on from point 2 * BINARY_BITS + 1 + k of sweep_labels, and
    binary bit j at point 2 * j + 1 alone, or throughout while v(binary_all) is
    high if binary_all is set.
    """
    first_unary = 2 * BINARY_BITS + 1
    lines = []
    for cell in range(63):
        lines.append(f"bstep_{cell} drive_{cell} 0 V = {{vdd}} * u(v(step) - {first_unary + cell - 0.5})")
        lines.append(f"rdrive_{cell} drive_{cell} unary_on_{cell} 1k")
    for bit in range(BINARY_BITS):
        alone = f"u(v(step) - {2 * bit + 0.5}) * u({2 * bit + 1.5} - v(step))"
        level = f"max(v(binary_all), {alone})" if binary_all else alone
        lines.append(f"bbit_{bit} drive_b{bit} 0 V = {{vdd}} * {level}")
        lines.append(f"rdrive_b{bit} drive_b{bit} binary_on_{bit} 1k")
    return lines


def point_currents(step, current, unary_count, where, tolerance=1e-12):
    """Return {label: current} from a step sweep written in sweep_labels order.

    The zero point is taken five times. The repeats must agree within the
    tolerance, since a DC state that depends on the path would make every cell
    current uncertain by as much.
    """
    labels = sweep_labels(unary_count)
    if len(step) != len(labels):
        raise RuntimeError(f"{where}: {len(step)} points, expected {len(labels)}")
    currents = {}
    for index, (value, label) in enumerate(zip(step, labels)):
        if abs(value - index) > 1e-6:
            raise RuntimeError(f"{where}: point {index} is at step {value}")
        if label in currents:
            if abs(current[index] - currents[label]) > tolerance:
                raise RuntimeError(f"{where}: point {index} reads {current[index]:.6e} A at {label},"
                                   f" against {currents[label]:.6e} A at point 0")
            continue
        currents[label] = float(current[index])
    return currents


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
        # Tighten vntol, because outp sits at 0.3 uV at code 0 and 0.7 mV at
        # b0, where the default 1 uV would let the current err by 0.4 nA. Send
        # a point whose continuation fails straight to gmin stepping, since the
        # direct attempt from the junction guesses has almost never converged
        # on this core. Device bypass is left off, although it cut a run's CPU
        # to about a third: in three samples it held points of the 8-bit sweep
        # at false states of 533 to 632 uA.
        "option noopiter vntol=1e-8",
    ]


def write_compat(directory, bench):
    """Write the empty script that control_start reads to reset the compatibility flags."""
    (Path(directory) / "compat.txt").write_text(
        f"*ng_script\n.control\necho {bench}: compatibility flags reset\n.endc\n")


def missing_inputs():
    """Return the built or committed files that the decks include and that are missing."""
    return [path for path in (CORE, FRONT_END) if not path.is_file()]
