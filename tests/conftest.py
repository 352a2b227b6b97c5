# Test set-up for the tools

import sys

import pytest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))


def pytest_configure(config):
    # Name every test as it runs, as -v does
    if config.option.verbose < 1:
        config.option.verbose = 1


# Both logic test files run make on mk/logic.mk, which writes the same build files
SHARED_GROUPS = {"test_logic.py": "logic", "test_logic_bench.py": "logic"}


def pytest_collection_modifyitems(items):
    # Keep each file on one worker, so its module and session fixtures run once
    for item in items:
        name = item.path.name
        item.add_marker(pytest.mark.xdist_group(SHARED_GROUPS.get(name, name)))


@pytest.fixture
def built_cells():
    """The cell files that make cells writes, which every sign-off netlist includes."""
    import re
    text = (ROOT / "Makefile").read_text()
    match = re.search(r"^CELLS := (.+)$", text, re.MULTILINE)
    if not match:
        pytest.fail("Makefile: no CELLS line")
    paths = [ROOT / "build" / "cells" / f"{name}.spice" for name in match.group(1).split()]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        pytest.fail(f"cell files not built (run make cells): {', '.join(missing)}")
    return paths
