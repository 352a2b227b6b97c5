# ragscale

PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
CORNER ?= tt

CELLS := ragscale_unit ragscale_bias ragscale_gate ragscale_matrix ragscale_driver ragscale_switch ragscale_clamp ragscale_term ragscale_logic
CELL_FILES := $(patsubst %,build/cells/%.spice,$(CELLS))

.PHONY: all cells netlists test signoff check typical plots transient crossings powerup vbp-hold bias-poles datasheet-plots clean

all: cells build/slotmap/slotmap.csv

include mk/xschem.mk
include mk/logic.mk
include mk/tools.mk

# Write the matrix and core from the slot map
netlists: build/spice/ragscale_core.spice
build/spice/ragscale_core.spice build/spice/ragscale_matrix.spice &: tools/slotmap.csv tools/netlists.py
	$(PYTHON) tools/netlists.py tools/slotmap.csv build/spice

# Check that no subcircuit is defined in two cell files, because ngspice keeps the first
cells: $(CELL_FILES) build/spice/ragscale_core.spice build/lvs/ragscale_matrix.spice tools/cellcheck.py
	$(PYTHON) tools/cellcheck.py $(CELL_FILES)

# Draw the matrix in Magic from the slot map
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
.PHONY: layout
layout: build/layout/ragscale_matrix.gds
cells: layout
build/layout/ragscale_matrix.gds: layout/ragscale_matrix.tcl tools/slotmap.csv tools/binary_slot.csv
	rm -rf build/layout && mkdir -p build
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ragscale_matrix.tcl </dev/null >build/ragscale_matrix_layout.log 2>&1 \
	    || { cat build/ragscale_matrix_layout.log; exit 1; }
	@grep "^ragscale_matrix:" build/ragscale_matrix_layout.log
	@test -s $@ || { echo "layout: Magic wrote no $@"; cat build/ragscale_matrix_layout.log; exit 1; }

# Draw the matrix picture for the documents
.PHONY: layout-plot
layout-plot: build/layout/ragscale_matrix.gds
	$(PYTHON) tools/matrix_plot.py $< doc/plots/matrix_layout.png

# Assemble each listed cell's netlist
build/cells/%.spice: build/xschem/%.spice tools/cellfile.py
	$(PYTHON) tools/cellfile.py $@ $<

# The bias and the matrix take ragscale_unit from its own cell file.
build/cells/ragscale_bias.spice: build/xschem/ragscale_bias.spice build/xschem/ragscale_unit.spice tools/cellfile.py
	$(PYTHON) tools/cellfile.py $@ $<:ragscale_bias

build/cells/ragscale_matrix.spice: build/xschem/ragscale_unit.spice spice/ragscale_matrix_parts.spice build/spice/ragscale_matrix.spice tools/cellfile.py
	$(PYTHON) tools/cellfile.py $@ spice/ragscale_matrix_parts.spice build/spice/ragscale_matrix.spice

# The matrix's own configuration reads one file with the unit in it, taken from
# the same netlist as the unit's cell file.
build/lvs/ragscale_matrix.spice: build/xschem/ragscale_unit.spice spice/ragscale_matrix_parts.spice build/spice/ragscale_matrix.spice tools/cellfile.py
	$(PYTHON) tools/cellfile.py $@ build/xschem/ragscale_unit.spice:ragscale_unit \
	    spice/ragscale_matrix_parts.spice build/spice/ragscale_matrix.spice

# The logic's file carries the kit cells that it uses, taken from the kit at build time.
build/cells/ragscale_logic.spice: build/logic/ragscale_logic.spice tools/cellfile.py
	$(PYTHON) tools/cellfile.py $@ $<:ragscale_logic \
	    --library $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

# Run the project's own tests, each file on one of four workers
test: cells
	$(PYTHON) -m pytest -n 4 --dist loadgroup tests

# Run the sign-off
# A whole-circuit transient run holds about 4.7 GB and a linearity run 3.3 GB,
# so at most four runs go at once to keep a 24 GB machine out of memory. A run
# of the matrix alone holds about 1.8 GB, so its configuration takes eight.
signoff: all
	signoff run -j 4 signoff/ragscale.toml; status=$$?; \
	signoff run -j 8 signoff/ragscale_matrix.toml || status=1; \
	exit $$status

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

# Run the shortest bench of each block at the crossings of the specification's
# ranges, outside the sign-off. The results are recorded in the design notes.
CROSSINGS := ff_1v70_70C,ss_1v70_0C_low_rc,ff_1v90_70C_high_rc
crossings: all
	status=0; \
	signoff sim -j 4 --out build/crossings/ragscale benches/crossings/ragscale.toml \
	    fullscale compliance zerocode headroom --corner $(CROSSINGS) || status=1; \
	signoff sim -j 4 --samples 2 --out build/crossings/linearity benches/crossings/ragscale.toml \
	    linearity --corner $(CROSSINGS) || status=1; \
	signoff sim -j 4 --out build/crossings/matrix benches/crossings/ragscale_matrix.toml \
	    matrix --corner $(CROSSINGS) || status=1; \
	exit $$status

# Run the model over 1000 mismatch draws of the unit spread measured by the
# model bench, and record the yields in the documents
MODEL_YIELD := build/model_yield
.PHONY: model-yield
model-yield: all
	rm -rf $(MODEL_YIELD)
	signoff sim signoff/ragscale.toml model --corner tt --samples 0 --out $(MODEL_YIELD)/nominal
	signoff sim -j 2 signoff/ragscale.toml model --corner tt --samples 4 --out $(MODEL_YIELD)/samples
	$(PYTHON) tools/model_yield.py --work $(MODEL_YIELD) --report doc/model_yield.rst \
	    --run-name "make model-yield on $$(git rev-parse --short HEAD)" \
	    $(MODEL_YIELD)/nominal/spec/model/tt/parameters.txt \
	    $(MODEL_YIELD)/samples/spec/model/tt_sample_*/parameters.txt

# Record the power-up time of the core at three corners, outside the sign-off.
# A run holds about 3 GB, so two go at once.
POWERUP_CORNERS := tt,ss_1v70_0C,ff_1v90_70C
powerup: all
	status=0; \
	signoff sim -j 2 --out build/powerup benches/powerup/ragscale.toml powerup \
	    --corner $(POWERUP_CORNERS) || status=1; \
	for corner in $$(echo $(POWERUP_CORNERS) | tr , ' '); do \
	    figure=$$(grep "^powerup_us = " build/powerup/spec/powerup/$$corner/post.log) \
	        && echo "$$corner: $$figure" || { echo "powerup: no figure at $$corner"; status=1; }; \
	done; \
	exit $$status

# Hold the last 8-bit code on the core alone for 200 us at the fast corner,
# from a source-stepped and from a tightly converged operating point, outside
# the sign-off. A run holds about 3 GB.
vbp-hold: all
	signoff sim --out build/vbp_hold benches/vbp_hold/ragscale.toml vbp_hold --corner ff_1v90_70C

# Measure the impedance and first pole of iref and vbp at 10-bit full scale,
# outside the sign-off
bias-poles: all
	signoff sim --out build/bias_poles benches/bias_poles/ragscale.toml bias_poles --corner tt

# Draw the datasheet plots from a sign-off run, for example
# make datasheet-plots SIGNOFF_RUN=build/signoff/ragscale RUN_NAME="CI run of 80c8a7a"
SIGNOFF_RUN ?= build/signoff/ragscale
RUN_NAME ?= sign-off run in $(SIGNOFF_RUN)
datasheet-plots:
	$(PYTHON) tools/datasheet_plots.py $(SIGNOFF_RUN) doc/plots --run-name "$(RUN_NAME)"

clean:
	rm -rf build spec
