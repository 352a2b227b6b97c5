# Test set-up for the tools

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))


def pytest_configure(config):
    # Name every test as it runs, as -v does
    if config.option.verbose < 1:
        config.option.verbose = 1
