#!/usr/bin/env python3
"""Cell file check."""

import argparse
import sys

from cellfile import CellFileError, blocks


def duplicates(paths):
    """Return (name, first file, second file) for every subcircuit that two files define."""
    owner = {}
    found = []
    for path in paths:
        for name in blocks(path):
            key = name.lower()
            if key in owner and owner[key] != str(path):
                found.append((name, owner[key], str(path)))
            owner.setdefault(key, str(path))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Fail when a subcircuit is defined in more than one cell file.")
    parser.add_argument("files", nargs="+", help="the cell files that one netlist includes together")
    args = parser.parse_args(argv)
    try:
        found = duplicates(args.files)
    except CellFileError as error:
        print(f"cellcheck: {error}", file=sys.stderr)
        return 1
    for name, first, second in found:
        print(f"cellcheck: subcircuit {name} is defined in {first} and in {second}", file=sys.stderr)
    if found:
        return 1
    print(f"cellcheck: {len(args.files)} cell files, every subcircuit defined once")
    return 0


if __name__ == "__main__":
    sys.exit(main())
