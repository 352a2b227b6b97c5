#!/usr/bin/env python3
"""Matrix layout reader and slot-map check."""

import argparse
import csv
import sys
from pathlib import Path

UNARY_CELLS = 63
CORE_CELLS = 15
BINARY_WEIGHTS = (1, 2, 4, 8)
UNITS = 16
RING_DUMMIES = 2 * 66 + 2 * 16

# GDS layers of the kit, as Magic writes them
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "psdm": (94, 20), "nsdm": (93, 44),
    "lvtn": (125, 44),
}
LABELS = {"met3": (70, 5), "met4": (71, 5)}
STACK = ("licon", "li", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4")

# Positions agree within 5 nm, moments within 1e-6 pitch^2
POSITION_UM = 0.005
MOMENT = 1e-6


class LayoutError(Exception):
    pass


class Matrix:
    """Unit gate centres in um, grouped by the output that each unit drives."""

    def __init__(self):
        self.outputs = {}
        self.dummies = []
        self.cascodes = {}


def read_layout(path, top="ragscale_matrix"):
    """Extract the drawn matrix and return its units by output."""
    try:
        import klayout.db as db
    except ImportError:
        raise LayoutError("the klayout Python module is not installed") from None
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: layout not found")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: unreadable GDS ({error})") from None
    cell = layout.cell(top)
    if cell is None:
        raise LayoutError(f"{path}: no cell {top}")

    # Build the layers and devices
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layer = {name: l2n.make_layer(layout.layer(*numbers), name) for name, numbers in LAYERS.items()}
    labels = {name: l2n.make_text_layer(layout.layer(*numbers), name + "_label")
              for name, numbers in LABELS.items()}
    pdiff = layer["diff"] & layer["psdm"]
    gate = pdiff & layer["poly"]
    source_drain = pdiff - gate
    ntap = layer["tap"] & layer["nsdm"]
    for region, name in ((source_drain, "source_drain"), (ntap, "ntap")):
        l2n.register(region, name)
    for name, gates in (("unit", gate - layer["lvtn"]), ("cascode", gate & layer["lvtn"])):
        l2n.register(gates, name + "_gate")
        l2n.extract_devices(db.DeviceExtractorMOS4Transistor(name),
                            {"SD": source_drain, "G": gates, "P": layer["poly"], "W": layer["nwell"]})

    # Connect the stack
    for region in (source_drain, ntap, layer["poly"], layer["nwell"]):
        l2n.connect(region)
    for name in STACK:
        l2n.connect(layer[name])
    for region in (source_drain, layer["poly"], ntap):
        l2n.connect(region, layer["licon"])
    l2n.connect(layer["nwell"], ntap)
    for lower, upper in zip(STACK, STACK[1:]):
        l2n.connect(layer[lower], layer[upper])
    for name, text in labels.items():
        l2n.connect(layer[name], text)
    l2n.extract_netlist()
    netlist = l2n.netlist()
    netlist.flatten()
    circuit = netlist.circuit_by_name(top)

    # Sort the devices
    units = []
    tails = {}
    matrix = Matrix()
    for device in circuit.each_device():
        kind = device.device_class().name
        nets = [device.net_for_terminal(terminal) for terminal in range(4)]
        names = [net.name if net is not None and net.name else None for net in nets]
        position = (round(device.trans.disp.x, 4), round(device.trans.disp.y, 4))
        source, gate_net, drain, _ = nets
        if kind == "cascode":
            output = names[0] or names[2]
            tail = drain if names[0] else source
            if output is None:
                raise LayoutError(f"cascode at {position} drives no labelled output")
            if tail.cluster_id in tails:
                raise LayoutError(f"two cascodes share the tail at {position}")
            tails[tail.cluster_id] = output
            matrix.cascodes[output] = position
        elif set(names[:3]) == {"vdd"}:
            matrix.dummies.append(position)
        else:
            if "vdd" not in (names[0], names[2]):
                raise LayoutError(f"unit at {position} has no source on vdd")
            tail = drain if names[0] == "vdd" else source
            units.append((tail.cluster_id, position))
    for tail, position in units:
        if tail not in tails:
            raise LayoutError(f"unit at {position} drives no cascode")
        matrix.outputs.setdefault(tails[tail], []).append(position)
    return matrix


def read_table(path, needed):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: table not found")
    with path.open(newline="") as handle:
        rows = [line for line in handle if line.strip() and not line.startswith("#")]
    records = list(csv.DictReader(rows))
    if not records or any(name not in records[0] for name in needed):
        raise LayoutError(f"{path}: header lacks {', '.join(needed)}")
    return records


def read_maps(slot_map, binary_map):
    """Return {output: (row, column)} and {(unit_row, unit_column): weight}."""
    slots = {}
    for record in read_table(slot_map, ("cell", "row", "column")):
        row, column = int(record["row"]), int(record["column"])
        if record["cell"] == "binary":
            for weight in BINARY_WEIGHTS:
                slots[f"bin_{weight}"] = (row, column)
        else:
            slots[f"cell_{int(record['cell'])}"] = (row, column)
    binary = {}
    for record in read_table(binary_map, ("unit_row", "unit_column", "weight")):
        binary[(int(record["unit_row"]), int(record["unit_column"]))] = int(record["weight"])
    expected = [f"cell_{k}" for k in range(UNARY_CELLS)] + [f"bin_{w}" for w in BINARY_WEIGHTS]
    if sorted(slots) != sorted(expected):
        raise LayoutError(f"{slot_map}: outputs do not match the 63 cells and 4 binary weights")
    if len(binary) != UNITS:
        raise LayoutError(f"{binary_map}: {len(binary)} units, expected {UNITS}")
    return slots, binary


def mean(values):
    return sum(values) / len(values)


def spacing(values, count, what):
    """Equal spacing of count distinct values, returned with their centre."""
    distinct = sorted(set(values))
    if len(distinct) != count:
        raise LayoutError(f"{what}: {len(distinct)} distinct positions, expected {count}")
    step = (distinct[-1] - distinct[0]) / (count - 1)
    for index, value in enumerate(distinct):
        if abs(value - distinct[0] - index * step) > POSITION_UM:
            raise LayoutError(f"{what}: positions are not evenly spaced")
    return step, (distinct[0] + distinct[-1]) / 2


def geometry(matrix):
    """Slot pitch, array centre and unit offsets, measured on the unary cells."""
    missing = [f"cell_{k}" for k in range(UNARY_CELLS) if f"cell_{k}" not in matrix.outputs]
    if missing:
        raise LayoutError(f"no units drive {', '.join(missing[:4])}")
    centres = {}
    offsets = None
    for k in range(UNARY_CELLS):
        units = matrix.outputs[f"cell_{k}"]
        if len(units) != UNITS:
            raise LayoutError(f"cell_{k} has {len(units)} units, expected {UNITS}")
        centre = (mean([x for x, _ in units]), mean([y for _, y in units]))
        centres[k] = centre
        own = sorted((round(x - centre[0], 3), round(y - centre[1], 3)) for x, y in units)
        if offsets is None:
            offsets = own
        elif own != offsets:
            raise LayoutError(f"cell_{k} has its units arranged unlike cell_0")
    pitch_x, centre_x = spacing([round(x, 3) for x, _ in centres.values()], 8, "slot columns")
    pitch_y, centre_y = spacing([round(y, 3) for _, y in centres.values()], 8, "slot rows")
    unit_x, _ = spacing([x for x, _ in offsets], 8, "unit columns")
    unit_y, _ = spacing([y for _, y in offsets], 2, "unit rows")
    return {"pitch": (pitch_x, pitch_y), "centre": (centre_x, centre_y), "unit": (unit_x, unit_y)}


def expected_units(slots, binary, shape):
    """Each output's unit positions as the slot map places them, in um."""
    pitch_x, pitch_y = shape["pitch"]
    centre_x, centre_y = shape["centre"]
    unit_x, unit_y = shape["unit"]
    placed = {}
    for output, (row, column) in slots.items():
        slot_x = centre_x + (column - 3.5) * pitch_x
        slot_y = centre_y + (row - 3.5) * pitch_y
        for (unit_row, unit_column), weight in binary.items():
            if output.startswith("bin_") and weight != int(output[4:]):
                continue
            placed.setdefault(output, []).append(
                (slot_x + (unit_column - 3.5) * unit_x, slot_y + (unit_row - 0.5) * unit_y))
    return placed


def moments(positions, shape):
    """Centroid and second moments about the array centre, in slot pitches."""
    pitch_x, pitch_y = shape["pitch"]
    centre_x, centre_y = shape["centre"]
    xs = [(x - centre_x) / pitch_x for x, _ in positions]
    ys = [(y - centre_y) / pitch_y for _, y in positions]
    return {
        "x": mean(xs), "y": mean(ys),
        "xx": mean([x * x for x in xs]), "yy": mean([y * y for y in ys]),
        "xy": mean([x * y for x, y in zip(xs, ys)]),
    }


def mode_outputs(mode):
    cells = UNARY_CELLS if mode == 10 else CORE_CELLS
    return [f"cell_{k}" for k in range(cells)] + [f"bin_{w}" for w in BINARY_WEIGHTS]


def compare(matrix, slots, binary):
    """Problems found between the drawn matrix and the slot map, and the moments."""
    problems = []
    shape = geometry(matrix)
    placed = expected_units(slots, binary, shape)

    # every output's units where the map puts them
    for output in sorted(slots, key=lambda name: (name[:4], int(name.split("_")[1]))):
        drawn = sorted(matrix.outputs.get(output, []))
        wanted = sorted(placed[output])
        if len(drawn) != len(wanted):
            problems.append(f"{output}: {len(drawn)} units drawn, {len(wanted)} in the map")
            continue
        far = [(a, b) for a, b in zip(drawn, wanted)
               if abs(a[0] - b[0]) > POSITION_UM or abs(a[1] - b[1]) > POSITION_UM]
        if far:
            row, column = slots[output]
            problems.append(f"{output}: units not at slot row {row}, column {column} "
                            f"(a unit drawn at {far[0][0][0]:.3f}, {far[0][0][1]:.3f} um, "
                            f"expected at {far[0][1][0]:.3f}, {far[0][1][1]:.3f} um)")
    extra = sorted(set(matrix.outputs) - set(slots))
    if extra:
        problems.append(f"outputs not in the map: {', '.join(extra)}")
    inner_dummy = [unit for unit, weight in binary.items() if weight == 0]
    if len(matrix.dummies) != RING_DUMMIES + len(inner_dummy):
        problems.append(f"{len(matrix.dummies)} dummies drawn, expected {RING_DUMMIES + len(inner_dummy)}")

    # both modes' centroid and second moments
    found = {}
    for mode in (10, 8):
        outputs = mode_outputs(mode)
        drawn = moments([p for name in outputs for p in matrix.outputs.get(name, [])], shape)
        wanted = moments([p for name in outputs for p in placed[name]], shape)
        found[mode] = drawn
        for key in drawn:
            if abs(drawn[key] - wanted[key]) > MOMENT:
                problems.append(f"{mode}-bit mode: moment {key} is {drawn[key]:.6f} pitches, "
                                f"the map gives {wanted[key]:.6f}")
    return problems, found, shape


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check the drawn matrix against the slot map.")
    parser.add_argument("gds", help="matrix layout (build/layout/ragscale_matrix.gds)")
    parser.add_argument("--slot-map", default="tools/slotmap.csv")
    parser.add_argument("--binary-map", default="tools/binary_slot.csv")
    args = parser.parse_args(argv)
    try:
        print(f"layout_map: reading {args.gds}")
        matrix = read_layout(args.gds)
        slots, binary = read_maps(args.slot_map, args.binary_map)
        problems, found, shape = compare(matrix, slots, binary)
    except LayoutError as error:
        print(f"layout_map: {error}", file=sys.stderr)
        return 1
    print(f"layout_map: {sum(len(units) for units in matrix.outputs.values())} units on "
          f"{len(matrix.outputs)} outputs, {len(matrix.dummies)} dummies, slot pitch "
          f"{shape['pitch'][0]:.3f} x {shape['pitch'][1]:.3f} um")
    for mode, values in found.items():
        print(f"layout_map: {mode}-bit mode " + ", ".join(f"{key} {value:+.6f}" for key, value in values.items()))
    for problem in problems:
        print(f"layout_map: {problem}", file=sys.stderr)
    if problems:
        print(f"layout_map: {len(problems)} problems, the layout does not follow the slot map", file=sys.stderr)
        return 1
    print("layout_map: every slot sits where the slot map puts it")
    return 0


if __name__ == "__main__":
    sys.exit(main())
