# ragscale

PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
CORNER ?= tt

CELLS := ragscale_bias ragscale_gate ragscale_matrix ragscale_onlevel ragscale_driver ragscale_switch ragscale_term ragscale_logic
CELL_FILES := $(patsubst %,build/cells/%.spice,$(CELLS))

.PHONY: all cells netlists test signoff check typical plots transient clean

all: cells

include mk/xschem.mk
include mk/logic.mk
include mk/tools.mk

# Write the matrix and core from the slot map
netlists: build/spice/ragscale_core.spice
build/spice/ragscale_core.spice build/spice/ragscale_matrix.spice &: tools/slotmap.csv tools/netlists.py
	$(PYTHON) tools/netlists.py tools/slotmap.csv build/spice

cells: $(CELL_FILES) build/spice/ragscale_core.spice

# Assemble each listed cell's netlist
build/cells/%.spice: build/xschem/%.spice tools/cellfile.py
	$(PYTHON) tools/cellfile.py $@ $<

build/cells/ragscale_matrix.spice: build/xschem/ragscale_unit.spice spice/ragscale_matrix_parts.spice build/spice/ragscale_matrix.spice tools/cellfile.py
	$(PYTHON) tools/cellfile.py $@ build/xschem/ragscale_unit.spice:ragscale_unit \
	    spice/ragscale_matrix_parts.spice build/spice/ragscale_matrix.spice

# The logic's file carries the kit cells that it uses, taken from the kit at build time.
build/cells/ragscale_logic.spice: build/logic/ragscale_logic.spice tools/cellfile.py
	$(PYTHON) tools/cellfile.py $@ $<:ragscale_logic \
	    --library $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

# Run the project's own tests
test: cells
	$(PYTHON) -m pytest tests

# Run the sign-off
# A whole-circuit transient run holds up to 5 GB and a linearity run 2.5 GB,
# so at most four runs go at once to keep a 24 GB machine out of memory.
signoff: cells
	signoff run -j 4 signoff/ragscale.toml

# Run the tests, then the sign-off
check: test signoff

# Run the whole circuit at the typical corner, with its plots
typical: cells
	signoff sim signoff/ragscale.toml system --corner tt
	$(PYTHON) tools/plots.py build/signoff/ragscale.sim.system/spec/system/tt build/plots

# Run one whole-circuit transient bench at one corner, for example
# make transient BENCH=modechange CORNER=ss_1v70_0C
BENCH ?= settling
transient: cells
	signoff sim signoff/ragscale.toml $(BENCH) --corner $(CORNER)

# Draw the INL plot too, from the 16 mismatch samples at the typical corner
plots: typical
	signoff sim -j 4 signoff/ragscale.toml linearity --corner tt
	$(PYTHON) tools/plots.py build/signoff/ragscale.sim.system/spec/system/tt build/plots \
	    --linearity build/signoff/ragscale.sim.linearity/spec/linearity/tt_sample_*/curve.csv

clean:
	rm -rf build spec
