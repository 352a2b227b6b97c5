#!/usr/bin/env python3
"""Cell netlist assembler."""

import argparse
import re
import sys
from pathlib import Path

SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE)
ENDS = re.compile(r"^\.ends\b", re.IGNORECASE)


class CellFileError(Exception):
    pass


def blocks(path):
    """Split a netlist into {name: lines} subcircuit blocks, with continuation lines kept."""
    path = Path(path)
    if not path.is_file():
        raise CellFileError(f"{path}: netlist not found")
    found = {}
    current = None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        opening = SUBCKT.match(line)
        if opening:
            if current is not None:
                raise CellFileError(f"{path}:{number}: .subckt inside .subckt {current[0]}")
            current = (opening.group(1), [line])
            continue
        if current is None:
            continue
        current[1].append(line)
        if ENDS.match(line):
            name, lines = current
            if name in found:
                raise CellFileError(f"{path}:{number}: subcircuit {name} defined twice")
            found[name] = lines
            current = None
    if current is not None:
        raise CellFileError(f"{path}: .subckt {current[0]} has no .ends")
    return found


def instantiated(lines):
    """Subcircuit names that X lines call, continuation lines joined."""
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    names = set()
    for line in joined:
        if line[:1] in "xX":
            words = [word for word in line.split() if "=" not in word]
            if len(words) >= 2:
                names.add(words[-1])
    return names


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Write one cell's netlist file from netlists, keeping the named subcircuits.")
    parser.add_argument("output")
    parser.add_argument("parts", nargs="+", metavar="FILE[:NAME,NAME]",
                        help="a netlist, optionally with the subcircuits to keep from it (default: all)")
    parser.add_argument("--library", metavar="FILE",
                        help="take every subcircuit that the kept ones call and lack from this library")
    args = parser.parse_args(argv)
    text = []
    seen = set()
    try:
        for part in args.parts:
            path, _, names = part.partition(":")
            found = blocks(path)
            if not found:
                raise CellFileError(f"{path}: no subcircuit")
            wanted = names.split(",") if names else list(found)
            for name in wanted:
                if name not in found:
                    raise CellFileError(f"{path}: no subcircuit {name}")
                if name in seen:
                    raise CellFileError(f"{path}: subcircuit {name} is already in {args.output}")
                seen.add(name)
                text.append(f"* {name}, from {path}")
                text.extend(found[name])
                text.append("")
        # pull called subcircuits from the library
        if args.library:
            library = blocks(args.library)
            kept = [line for line in text if not line.startswith("* ")]
            missing = sorted(instantiated(kept) - seen)
            for name in missing:
                if name not in library:
                    continue
                seen.add(name)
                text.append(f"* {name}, from {args.library}")
                text.extend(library[name])
                text.append("")
    except CellFileError as error:
        print(f"cellfile: {error}", file=sys.stderr)
        return 1
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text("\n".join(text))
    print(f"cellfile: wrote {args.output} ({', '.join(sorted(seen))})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
