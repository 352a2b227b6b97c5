# Slot map tables

PYTHON ?= python3
SLOTMAP_TABLES := slotmap.csv binary_slot.csv

.PHONY: slotmap netlists-update

slotmap:
	$(PYTHON) tools/slotmap.py

# Rewrite the committed matrix and core netlists, kept for reading at a review
netlists-update:
	$(PYTHON) tools/netlists.py tools/slotmap.csv tools

# Write fresh tables into build/, which the sign-off compares with the committed ones
build/slotmap/slotmap.csv build/slotmap/binary_slot.csv &: tools/slotmap.py
	$(PYTHON) tools/slotmap.py --out build/slotmap
