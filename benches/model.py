#!/usr/bin/env python3
"""Model bench."""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import core_deck  # noqa: E402
import linearity  # noqa: E402
import model_parameters  # noqa: E402
import waveform  # noqa: E402

MODEL = [ROOT / "model" / "ragscale_model_sweep.sv", ROOT / "model" / "ragscale_model.sv",
         ROOT / "rtl" / "ragscale_logic.sv"]

# The cells are measured with outp held near the middle of its range, and the
# model carries them to other output voltages through the output conductance.
REFERENCE_VOLTAGE = 0.4
REPLICA_CURRENT = 100e-6
LOAD = 3e-12
COMPLIANCE = (0.2, 0.8, 0.1)
UNARY_CELLS = 63
POINTS = len(core_deck.sweep_labels(UNARY_CELLS))


def deck(header, netlist, directory):
    low, high, step = COMPLIANCE
    lines = core_deck.circuit("ragscale model parameters and transistor INL of one draw", header, netlist)
    lines += [
        "",
        "* 10-bit mode",
        "vmode mode_source 0 {vdd}",
        "rmode mode_source ext_on 1k",
        "",
        "* output hold, opened for the terminated sweep",
        f"vhold hold 0 {REFERENCE_VOLTAGE}",
        "rhold hold outp 1m",
        "",
        "* termination replica",
        "xterm_replica replica 0 ragscale_term",
        f"ireplica 0 replica {REPLICA_CURRENT}",
        "",
        "* step and binary weights",
        "vstep step 0 0",
        "vbinary_all binary_all 0 0",
    ]
    lines += core_deck.driver_sources(binary_all=True)
    lines += core_deck.control_start(directory)
    lines += [
        "",
        "* cells with outp held",
        f"dc vstep 0 {POINTS - 1} 1",
        f"wrdata {directory}/held.txt i(vmeas_p) v(replica)",
        "",
        "* full scale against output voltage",
        "alter vbinary_all dc=1",
        f"alter vstep dc={POINTS - 1}",
        f"dc vhold {low} {high} {step}",
        f"wrdata {directory}/compliance.txt i(vmeas_p)",
        "",
        "* cells into the termination",
        "alter vbinary_all dc=0",
        "alter rhold r=1e15",
        f"dc vstep 0 {POINTS - 1} 1",
        f"wrdata {directory}/terminated.txt i(vmeas_p)",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_steps(path, names):
    """Return the outp current at each step label, in step_labels order, and the other vectors."""
    step, vectors = waveform.read_wrdata(path, names, single_scale=True)
    try:
        currents = core_deck.point_currents(step, vectors["i(vmeas_p)"], UNARY_CELLS, path)
    except RuntimeError as error:
        raise model_parameters.ModelError(str(error)) from None
    return [currents[label] for label in model_parameters.step_labels()], vectors


def run(command, log, what):
    print(f"model: running {what}", flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    Path(log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise model_parameters.ModelError(f"{what} failed with exit {result.returncode}, see {log}")
    return result


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        directory = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        print(f"model: environment lacks {missing}", file=sys.stderr)
        return 2
    for path in core_deck.missing_inputs() + [path for path in MODEL if not path.is_file()]:
        print(f"model: {path} not found (run make first)", file=sys.stderr)
        return 2

    try:
        # Run the transistors
        core_deck.write_compat(directory, "model")
        deck_path = directory / "model.sp"
        deck_path.write_text(deck(header, netlist, directory))
        run(["ngspice", "-b", str(deck_path)], directory / "ngspice.log", f"ngspice on {deck_path}")

        # Take the model's parameters
        held, held_vectors = read_steps(directory / "held.txt", ["i(vmeas_p)", "v(replica)"])
        voltages, sweep = waveform.read_wrdata(directory / "compliance.txt", ["i(vmeas_p)"], single_scale=True)
        termination = float(held_vectors["v(replica)"][0]) / REPLICA_CURRENT
        records = model_parameters.parameters(held, voltages, sweep["i(vmeas_p)"],
                                              termination, REFERENCE_VOLTAGE, LOAD)
        parameter_path = directory / "parameters.txt"
        model_parameters.write_parameters(parameter_path, records,
                                          f"ragscale model parameters, {os.environ.get('SIGNOFF_CORNER', '')}"
                                          f" seed {os.environ.get('SIGNOFF_SEED', '')}")

        # Run the model over every code
        simulation = directory / "model.vvp"
        run(["iverilog", "-g2012", "-o", str(simulation)] + [str(path) for path in MODEL],
            directory / "iverilog.log", "iverilog")
        codes_path = directory / "model_codes.txt"
        run(["vvp", "-n", str(simulation), f"+draws={parameter_path}", f"+out={codes_path}", "+modes=10"],
            directory / "vvp.log", "the model")
        model_curve = model_parameters.read_sweep(codes_path)[0, 10]

        # Compare with the transistors
        terminated = read_steps(directory / "terminated.txt", ["i(vmeas_p)"])[0]
        currents = dict(zip(model_parameters.step_labels(), terminated))
        result = model_parameters.agreement(model_curve, currents)
    except (model_parameters.ModelError, waveform.WaveformError, linearity.LinearityError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1

    conductance = dict((name, value) for name, index, value in records if index is None)["unit_conductance_s"]
    with open(directory / "inl.csv", "w") as stream:
        stream.write("code,model_inl_lsb,transistor_inl_lsb\n")
        for code, (model_inl, transistor_inl) in enumerate(zip(result["model_inl"], result["transistor_inl"])):
            stream.write(f"{code},{model_inl:.6f},{transistor_inl:.6f}\n")
    print(f"# model INL worst at code {result['inl_model_code']}, transistor INL worst at code "
          f"{result['inl_transistor_code']}, largest difference at code {result['inl_error_code']}")
    print(f"inl_model_lsb = {result['inl_model']:.4f}")
    print(f"inl_transistor_lsb = {result['inl_transistor']:.4f}")
    print(f"inl_error_lsb = {result['inl_error']:.4f}")
    print(f"ifs10_ua = {result['full_scale'] * 1e6:.4f}")
    print(f"rout_mohm = {1e-6 / (conductance * model_parameters.FULL_SCALE_UNITS):.3f}")
    print(f"termination_kohm = {termination / 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
