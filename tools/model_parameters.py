#!/usr/bin/env python3
# ragscale model parameters and agreement

import math
import re
from pathlib import Path

import numpy as np

import linearity

UNARY_CELLS = 63
BINARY_BITS = 4
FULL_SCALE_UNITS = 1023

_NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


class ModelError(ValueError):
    pass


def step_labels():
    return linearity.expected_labels(10)


def cell_currents(steps):
    """Return (offset, unary, binary) from the 68 held-output step currents."""
    steps = np.asarray(steps, dtype=float)
    if steps.shape != (len(step_labels()),):
        raise ModelError(f"expected {len(step_labels())} step currents, found {steps.size}")
    offset = steps[0]
    unary = np.diff(steps[:UNARY_CELLS + 1])
    binary = steps[UNARY_CELLS + 1:] - offset
    return offset, unary, binary


def output_conductance(voltages, currents):
    """Return the full-scale output conductance, the fitted loss of current per volt."""
    voltages = np.asarray(voltages, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if voltages.shape != currents.shape or voltages.size < 2:
        raise ModelError("the compliance sweep needs two or more points")
    if np.ptp(voltages) <= 0.0:
        raise ModelError("the compliance sweep does not move the output")
    slope = np.polyfit(voltages, currents, 1)[0]
    return -slope


def parameters(steps, voltages, currents, termination, reference_voltage, load):
    """Return the model's parameters as (name, index, value) records."""
    offset, unary, binary = cell_currents(steps)
    conductance = output_conductance(voltages, currents)
    if not termination > 0.0:
        raise ModelError(f"termination of {termination} Ohm")
    records = [("reference_v", None, reference_voltage),
               ("termination_ohm", None, termination),
               ("load_f", None, load),
               ("offset_a", None, offset),
               ("unit_conductance_s", None, conductance / FULL_SCALE_UNITS)]
    records += [("unary_a", k, value) for k, value in enumerate(unary)]
    records += [("binary_a", j, value) for j, value in enumerate(binary)]
    return records


def write_parameters(path, records, title="ragscale model parameters"):
    lines = [f"# {title}"]
    for name, index, value in records:
        lines.append(f"{name} {value:.9e}" if index is None else f"{name} {index} {value:.9e}")
    lines.append("end")
    Path(path).write_text("\n".join(lines) + "\n")


def read_sweep(path):
    """Return {(draw, mode): currents by code} from the model's sweep file."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ModelError(f"{path}: cannot read ({error.strerror})") from None
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        where = f"{path}:{number}"
        if len(fields) != 5:
            raise ModelError(f"{where}: expected DRAW MODE CODE OUTP OUTN, found {len(fields)} fields")
        if not all(field.isdigit() for field in fields[:3]):
            raise ModelError(f"{where}: draw, mode and code must be whole numbers")
        draw, mode, code = (int(field) for field in fields[:3])
        if mode not in linearity.CODES:
            raise ModelError(f"{where}: mode {mode} is neither 10 nor 8")
        if not all(_NUMBER.fullmatch(field) for field in fields[3:]):
            raise ModelError(f"{where}: current is not a number")
        current = float(fields[3])
        if not math.isfinite(current):
            raise ModelError(f"{where}: current is not finite")
        curve = values.setdefault((draw, mode), {})
        if code in curve:
            raise ModelError(f"{where}: code {code} repeated for draw {draw}, mode {mode}")
        curve[code] = current
    if not values:
        raise ModelError(f"{path}: no codes")
    out = {}
    for (draw, mode), curve in values.items():
        if sorted(curve) != list(range(linearity.CODES[mode])):
            raise ModelError(f"{path}: draw {draw}, mode {mode} lacks codes")
        out[draw, mode] = np.array([curve[code] for code in range(linearity.CODES[mode])])
    return out


def agreement(model_curve, transistor_currents):
    """Compare the model's 10-bit INL with the transistors' INL from the same draw.

    The error is the largest difference between the two INL curves at any code.
    """
    model_curve = np.asarray(model_curve, dtype=float)
    if model_curve.shape != (linearity.CODES[10],):
        raise ModelError(f"the model curve holds {model_curve.size} codes, expected 1024")
    _, model_inl, _ = linearity.endpoint_linearity(model_curve)
    transistor = linearity.analyse(transistor_currents, 10)
    difference = model_inl - transistor["inl"]
    model_worst, model_code = linearity.worst(model_inl)
    error, error_code = linearity.worst(difference)
    return {
        "inl_model": model_worst, "inl_model_code": model_code,
        "inl_transistor": transistor["inl_worst"], "inl_transistor_code": transistor["inl_code"],
        "inl_error": error, "inl_error_code": error_code,
        "model_inl": model_inl, "transistor_inl": transistor["inl"],
        "full_scale": model_curve[-1],
    }
