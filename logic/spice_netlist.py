#!/usr/bin/env python3
"""Gate-level JSON to SPICE subcircuit of sky130_fd_sc_hd cells."""

import argparse
import collections
import json
import re
import sys
from pathlib import Path

POWER = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
SUPPLIES = ["vdd", "vss"]
FET_MODEL = re.compile(r"^sky130_fd_pr__[np]fet_", re.IGNORECASE)


class NetlistError(Exception):
    pass


def read_kit(path):
    """Return {cell: (pins, body lines)} from the kit's SPICE library."""
    if not path.is_file():
        raise NetlistError(f"{path}: kit SPICE library not found")
    lines = []
    with path.open() as handle:
        for number, raw in enumerate(handle, 1):
            text = raw.rstrip("\n")
            if text.startswith("+") and lines:
                lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:])
            else:
                lines.append((number, text))

    cells = {}
    current = None
    for number, text in lines:
        words = text.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"{path}:{number}: .subckt without a name")
            current = words[1]
            pins = [word for word in words[2:] if "=" not in word]
            cells[current] = (pins, [])
        elif keyword == ".ends":
            current = None
        elif current is not None:
            cells[current][1].append(words)
    if not cells:
        raise NetlistError(f"{path}: no .subckt found")
    return cells


def transistor_count(cells, name, memo=None):
    """Count the FETs in a kit cell, following nested subcircuits."""
    memo = {} if memo is None else memo
    if name in memo:
        return memo[name]
    total = 0
    for words in cells[name][1]:
        kind = words[0][0].upper()
        if kind not in "XM":
            continue
        plain = [word for word in words[1:] if "=" not in word]
        if not plain:
            continue
        model = plain[-1]
        if FET_MODEL.match(model):
            total += 1
        elif kind == "X" and model in cells:
            total += transistor_count(cells, model, memo)
    memo[name] = total
    return total


def port_nodes(module, json_path):
    """Map every port bit to a SPICE node name, ports in declaration order."""
    names = {}
    ordered = []
    for port, info in module["ports"].items():
        bits = info["bits"]
        width = len(bits)
        offset = info.get("offset", 0)
        upto = info.get("upto", 0)
        nodes = []
        for position, bit in enumerate(bits):
            index = offset + (width - 1 - position if upto else position)
            node = port if width == 1 else f"{port}_{index}"
            if not isinstance(bit, int):
                raise NetlistError(f"{json_path}: port {node} is tied to constant {bit!r}")
            if bit in names:
                raise NetlistError(
                    f"{json_path}: ports {names[bit]} and {node} share one net")
            names[bit] = node
            nodes.append((index, node))
        ordered.extend(node for _, node in sorted(nodes))
    return names, ordered


def sanitize(name):
    word = re.sub(r"[^A-Za-z0-9_]+", "_", name.lstrip("\\$")).strip("_")
    return word if word and not word[0].isdigit() else "n_" + word


def internal_nodes(module, names):
    """Name the remaining nets after Yosys's own wire names."""
    taken = set(names.values()) | set(SUPPLIES)
    wires = sorted(module.get("netnames", {}).items(),
                   key=lambda item: (item[1].get("hide_name", 0), item[0]))
    for wire, info in wires:
        bits = info["bits"]
        for position, bit in enumerate(bits):
            if not isinstance(bit, int) or bit in names:
                continue
            node = sanitize(wire) if len(bits) == 1 else f"{sanitize(wire)}_{position}"
            if node in taken:
                continue
            names[bit] = node
            taken.add(node)


def build(json_path, kit_path, top):
    if not json_path.is_file():
        raise NetlistError(f"{json_path}: gate-level JSON not found")
    try:
        design = json.loads(json_path.read_text())
    except json.JSONDecodeError as error:
        raise NetlistError(f"{json_path}:{error.lineno}: {error.msg}") from error
    modules = design.get("modules", {})
    if top not in modules:
        raise NetlistError(f"{json_path}: module {top} not found")
    module = modules[top]
    kit = read_kit(kit_path)

    names, ports = port_nodes(module, json_path)
    for node in ports:
        if node in SUPPLIES:
            raise NetlistError(f"{json_path}: port {node} clashes with a supply name")
    internal_nodes(module, names)

    def node_of(bit, where):
        if bit == "0":
            return "vss"
        if bit == "1":
            return "vdd"
        if not isinstance(bit, int):
            raise NetlistError(f"{json_path}: {where} is connected to {bit!r}")
        return names.setdefault(bit, f"net{bit}")

    instances = []
    used = set()
    counts = collections.Counter()
    for cell_name, cell in module["cells"].items():
        kind = cell["type"]
        if kind not in kit:
            raise NetlistError(f"{json_path}: cell {cell_name} has type {kind}, "
                               f"which is not in {kit_path}")
        pins, _ = kit[kind]
        instance = "X" + re.sub(r"[^A-Za-z0-9_]+", "_", cell_name.lstrip("\\$"))
        while instance in used:
            instance += "_"
        used.add(instance)

        connections = cell.get("connections", {})
        directions = cell.get("port_directions", {})
        extra = set(connections) - set(pins)
        if extra:
            raise NetlistError(f"{json_path}: cell {cell_name} ({kind}) has pins "
                               f"{sorted(extra)} that the kit cell lacks")
        nodes = []
        for pin in pins:
            if pin in POWER:
                nodes.append(POWER[pin])
                continue
            bits = connections.get(pin)
            if not bits:
                if directions.get(pin) == "output":
                    nodes.append(f"nc_{instance[1:]}_{pin.lower()}")
                    continue
                raise NetlistError(f"{json_path}: input {pin} of cell {cell_name} "
                                   f"({kind}) is not connected")
            if len(bits) != 1:
                raise NetlistError(f"{json_path}: pin {pin} of cell {cell_name} is "
                                   f"{len(bits)} bits wide")
            nodes.append(node_of(bits[0], f"pin {pin} of cell {cell_name}"))
        instances.append((instance, nodes, kind))
        counts[kind] += 1

    driven = set()
    for cell in module["cells"].values():
        for pin, bits in cell.get("connections", {}).items():
            if cell.get("port_directions", {}).get(pin) == "output":
                driven.update(bit for bit in bits if isinstance(bit, int))
    for port, info in module["ports"].items():
        if info["direction"] == "output":
            for bit in info["bits"]:
                if bit not in driven:
                    raise NetlistError(f"{json_path}: output {names[bit]} has no driver")

    return ports, instances, counts, kit


def wrap(words, first):
    lines = []
    line = first
    for word in words:
        if len(line) + 1 + len(word) > 78:
            lines.append(line)
            line = "+"
        line += " " + word
    lines.append(line)
    return lines


def write_spice(path, top, ports, instances):
    text = [f"* {top}, sky130_fd_sc_hd gate netlist", ""]
    text += wrap(ports + SUPPLIES, f".subckt {top}")
    for instance, nodes, kind in instances:
        text += wrap(nodes + [kind], instance)
    text += [f".ends {top}", ""]
    path.write_text("\n".join(text))


def write_report(path, counts, kit):
    rows = [("cell", "count", "transistors")]
    total_cells = 0
    total_fets = 0
    for kind in sorted(counts):
        fets = transistor_count(kit, kind) * counts[kind]
        rows.append((kind, str(counts[kind]), str(fets)))
        total_cells += counts[kind]
        total_fets += fets
    rows.append(("total", str(total_cells), str(total_fets)))
    width = max(len(row[0]) for row in rows)
    lines = [f"{row[0]:<{width}}  {row[1]:>5}  {row[2]:>11}" for row in rows]
    report = "\n".join(lines) + "\n"
    if path:
        path.write_text(report)
    return report, total_cells, total_fets


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json", type=Path, help="Yosys write_json output")
    parser.add_argument("spice", type=Path, help="SPICE netlist to write")
    parser.add_argument("--kit", type=Path, required=True,
                        help="sky130_fd_sc_hd.spice of the kit")
    parser.add_argument("--top", default="ragscale_logic")
    parser.add_argument("--report", type=Path, help="cell and transistor table to write")
    args = parser.parse_args()

    try:
        print(f"spice_netlist: reading {args.json}")
        ports, instances, counts, kit = build(args.json, args.kit, args.top)
        write_spice(args.spice, args.top, ports, instances)
        print(f"spice_netlist: wrote {args.spice} ({len(ports) + 2} pins, "
              f"{len(instances)} instances)")
        report, cells, fets = write_report(args.report, counts, kit)
        print(report, end="")
        print(f"spice_netlist: {cells} cells, {fets} transistors")
    except NetlistError as error:
        print(f"spice_netlist: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
