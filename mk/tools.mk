# Slot map tables

PYTHON ?= python3
SLOTMAP_TABLES := slotmap.csv binary_slot.csv

.PHONY: slotmap slotmap-check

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
