# Slot map tables

PYTHON ?= python3
SLOTMAP_TABLES := slotmap.csv binary_slot.csv

.PHONY: slotmap slotmap-check netlists-update netlists-check

slotmap:
	$(PYTHON) tools/slotmap.py

# Compare a fresh run in build/ with the committed tables
slotmap-check:
	rm -rf build/slotmap
	$(PYTHON) tools/slotmap.py --out build/slotmap
	@for table in $(SLOTMAP_TABLES); do \
		diff -u tools/$$table build/slotmap/$$table || { \
			echo "tools/$$table differs from a fresh run of tools/slotmap.py; run make slotmap"; \
			exit 1; }; \
	done
	@echo "slot map tables match a fresh run"

# Rewrite the committed matrix and core netlists, kept for reading at a review
netlists-update:
	$(PYTHON) tools/netlists.py tools/slotmap.csv tools

# Compare a fresh run with the committed netlists
netlists-check:
	rm -rf build/netlists-check
	$(PYTHON) tools/netlists.py tools/slotmap.csv build/netlists-check
	@for netlist in ragscale_matrix.spice ragscale_core.spice; do \
		diff -u tools/$$netlist build/netlists-check/$$netlist || { \
			echo "tools/$$netlist differs from a fresh run of tools/netlists.py; run make netlists-update"; \
			exit 1; }; \
	done
	@echo "committed netlists match a fresh run"
