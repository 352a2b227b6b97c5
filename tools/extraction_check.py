#!/usr/bin/env python3
"""Extracted matrix netlist check."""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

GROUND = "0"
COUPLING_LIMIT_FF = 30.0
GATE_PAIR = ("vbc_core", "vbc_gate")
KINDS = ("track", "vbp", "vbc_core", "vbc_gate", "vdd", "tail", "floating", "substrate", "other")

_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15}
_VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[tgkmunpf])?", re.IGNORECASE)


class ExtractionError(ValueError):
    pass


class Netlist:
    """Ports, device terminals, capacitors and resistors of one subcircuit."""

    def __init__(self, name):
        self.name = name
        self.ports = []
        self.device_nets = set()
        self.devices = 0
        self.capacitors = []
        self.resistors = []
        self.floating = []


def value_of(text, where):
    match = _VALUE.fullmatch(text)
    if not match:
        raise ExtractionError(f"{where}: {text!r} is not a value")
    return float(match.group(1)) * _SCALE.get((match.group(2) or "").lower(), 1.0)


def logical_lines(text):
    """Lines with their continuations joined, each with its first line number."""
    joined = []
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise ExtractionError(f"line {number}: continuation with nothing before it")
            joined[-1][1] += " " + line[1:].strip()
        else:
            joined.append([number, line])
    return joined


def read_netlist(path):
    """Read one subcircuit of a Magic extraction."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ExtractionError(f"{path}: cannot read ({error.strerror})") from None
    try:
        lines = logical_lines(text)
    except ExtractionError as error:
        raise ExtractionError(f"{path}:{error}") from None

    netlist = None
    ended = False
    for number, line in lines:
        where = f"{path}:{number}"
        fields = line.split()
        card = fields[0].lower()

        # Subcircuit frame
        if card == ".subckt":
            if netlist is not None:
                raise ExtractionError(f"{where}: a second .subckt")
            if len(fields) < 2:
                raise ExtractionError(f"{where}: .subckt without a name")
            netlist = Netlist(fields[1])
            netlist.ports = [field for field in fields[2:] if "=" not in field]
            continue
        if card == ".ends":
            if netlist is None:
                raise ExtractionError(f"{where}: .ends before .subckt")
            ended = True
            continue
        if card == ".end":
            continue
        if netlist is None:
            raise ExtractionError(f"{where}: {fields[0]!r} before any .subckt")
        if ended:
            raise ExtractionError(f"{where}: {fields[0]!r} after .ends")

        # Devices, capacitors and resistors
        if card[0] in "xm":
            nodes = [field for field in fields[1:] if "=" not in field]
            if len(nodes) < 3:
                raise ExtractionError(f"{where}: device {fields[0]} has too few fields")
            netlist.device_nets.update(nodes[:-1])
            netlist.devices += 1
        elif card[0] == "c":
            if len(fields) != 4:
                raise ExtractionError(f"{where}: capacitor {fields[0]} needs two nodes and a value")
            farads = value_of(fields[3], where)
            if farads < 0:
                raise ExtractionError(f"{where}: capacitor {fields[0]} is negative")
            netlist.capacitors.append((fields[1], fields[2], farads))
        elif card[0] == "r":
            if len(fields) != 4:
                raise ExtractionError(f"{where}: resistor {fields[0]} needs two nodes and a value")
            ohms = value_of(fields[3], where)
            if card.startswith("rfloat"):
                netlist.floating.append((fields[1], fields[2]))
            else:
                netlist.resistors.append((fields[1], fields[2], ohms))
        else:
            raise ExtractionError(f"{where}: unexpected line {fields[0]!r}")

    if netlist is None:
        raise ExtractionError(f"{path}: no .subckt")
    if not ended:
        raise ExtractionError(f"{path}: no .ends")
    if netlist.devices == 0:
        raise ExtractionError(f"{path}: no devices in {netlist.name}")
    return netlist


def tied_groups(netlist):
    """Nets joined by resistors, each group with whether it reaches a device, a port or ground."""
    parent = {}

    def root(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    for first, second, _ in netlist.resistors:
        parent[root(first)] = root(second)
    nets = set(netlist.device_nets) | set(netlist.ports) | {GROUND}
    for first, second, _ in netlist.capacitors:
        nets.update((first, second))
    for first, second in netlist.floating:
        nets.update((first, second))
    anchored = {root(net) for net in netlist.device_nets | set(netlist.ports) | {GROUND}}
    return {net: root(net) in anchored for net in nets}


def kind_of(net, floating):
    if net in floating:
        return "floating"
    if re.fullmatch(r"cell_\d+|bin_\d+", net):
        return "track"
    if net in ("vbp", "vbc_core", "vbc_gate", "vdd"):
        return net
    if re.fullmatch(r"xs_\w+_tail\d*", net):
        return "tail"
    if "substrate" in net:
        return "substrate"
    return "other"


def check(netlist, limit_ff=COUPLING_LIMIT_FF):
    """Problems found, the coupling summed by pair of net kinds in fF, and the floating nets."""
    problems = []
    reaches = tied_groups(netlist)

    # Floating nets, whatever else touches them
    floating = sorted({net for pair in netlist.floating for net in pair
                       if net != GROUND and not reaches[net]})
    for net in floating:
        problems.append(f"{net}: floating (Rfloat), tied to no device, port or ground")

    # Nets held by capacitors alone
    loose = sorted(net for net, anchored in reaches.items()
                   if not anchored and net not in floating)
    for net in loose:
        problems.append(f"{net}: reaches neither a device nor a port")

    # Capacitance by pair of net kinds
    pairs = defaultdict(float)
    floating_set = set(floating)
    gate_pair = 0.0
    for first, second, farads in netlist.capacitors:
        key = tuple(sorted((kind_of(first, floating_set), kind_of(second, floating_set)),
                           key=KINDS.index))
        pairs[key] += farads * 1e15
        if {first, second} == set(GATE_PAIR):
            gate_pair += farads * 1e15
    if gate_pair >= limit_ff:
        problems.append(f"{GATE_PAIR[0]} to {GATE_PAIR[1]}: {gate_pair:.2f} fF, "
                        f"the limit is under {limit_ff:g} fF")
    for net in GATE_PAIR:
        if net not in netlist.ports:
            problems.append(f"{net}: not a port of {netlist.name}")
    return problems, dict(pairs), floating


def through_floating(netlist, floating, first_kind, second_kind):
    """Coupling between two net kinds through floating nets, each a series pair, in fF."""
    floating = set(floating)
    to_first = defaultdict(float)
    to_second = defaultdict(float)
    whole = defaultdict(float)
    for first, second, farads in netlist.capacitors:
        for net, other in ((first, second), (second, first)):
            if net in floating:
                whole[net] += farads
                kind = kind_of(other, floating)
                if kind == first_kind:
                    to_first[net] += farads
                if kind == second_kind:
                    to_second[net] += farads
    return sum(to_first[net] * to_second[net] / whole[net] for net in whole if whole[net] > 0) * 1e15


def total(pairs, kind):
    """Sum of every pair that has kind on one side, in fF."""
    return sum(value for key, value in pairs.items() if kind in key)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check an extracted matrix for floating nets and bias coupling.")
    parser.add_argument("netlist", help="extracted netlist (build/extracted/ragscale_matrix.spice)")
    parser.add_argument("--limit-ff", type=float, default=COUPLING_LIMIT_FF,
                        help="highest vbc_core to vbc_gate coupling, fF (exclusive)")
    args = parser.parse_args(argv)
    try:
        print(f"extraction_check: reading {args.netlist}")
        netlist = read_netlist(args.netlist)
        problems, pairs, floating = check(netlist, args.limit_ff)
    except ExtractionError as error:
        print(f"extraction_check: {error}", file=sys.stderr)
        return 1

    # Report the couplings that matter
    print(f"extraction_check: {netlist.devices} devices, {len(netlist.ports)} ports, "
          f"{len(netlist.capacitors)} capacitors, {len(floating)} floating nets")
    for key in sorted(pairs, key=lambda pair: (KINDS.index(pair[0]), KINDS.index(pair[1]))):
        print(f"extraction_check: {key[0]:>9} to {key[1]:<9} {pairs[key]:10.2f} fF")
    direct = pairs.get(("track", "vbp"), 0.0)
    floating_path = through_floating(netlist, floating, "track", "vbp")
    print(f"extraction_check: tracks to vbp {direct:.2f} fF direct, "
          f"{direct + floating_path:.2f} fF with the floating nets")
    print(f"extraction_check: vbc_core to vbc_gate {pairs.get(('vbc_core', 'vbc_gate'), 0.0):.2f} fF")
    print(f"extraction_check: vbp to every other net {total(pairs, 'vbp') - pairs.get(('vbp', 'vbp'), 0.0):.2f} fF")
    for problem in problems:
        print(f"extraction_check: {problem}", file=sys.stderr)
    if problems:
        print(f"extraction_check: {len(problems)} problems in {args.netlist}", file=sys.stderr)
        return 1
    print("extraction_check: no floating or loose net, bias lines apart")
    return 0


if __name__ == "__main__":
    sys.exit(main())
