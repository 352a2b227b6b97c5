# ragscale logic

PDK_ROOT ?= /opt/pdk

LOGIC_KIT    := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LOGIC_BUILD  := build/logic
LOGIC_RTL    := rtl/ragscale_logic.sv
LOGIC_TB     := tests/logic/ragscale_logic_tb.sv
LOGIC_GATES  := $(LOGIC_BUILD)/ragscale_logic.v
LOGIC_JSON   := $(LOGIC_BUILD)/ragscale_logic.json
LOGIC_SPICE  := $(LOGIC_BUILD)/ragscale_logic.spice
LOGIC_MODELS := $(LOGIC_KIT)/verilog/primitives.v $(LOGIC_KIT)/verilog/sky130_fd_sc_hd.v
LOGIC_PASSED := '^[1-9][0-9]* passed, 0 failed$$'
LOGIC_MODEL_RUN := $(LOGIC_BUILD)/model_bench

.PHONY: logic test-logic test-logic-rtl test-logic-gates test-logic-spice test-model-logic flow

logic: $(LOGIC_GATES) $(LOGIC_SPICE)

# Synthesise
# Yosys's abc hangs when TERM is unset or dumb and TMPDIR is a long path, so TMPDIR is pinned.
$(LOGIC_GATES) $(LOGIC_JSON) &: $(LOGIC_RTL) logic/synth.tcl
	@mkdir -p $(LOGIC_BUILD)
	TMPDIR=/tmp PDK_ROOT=$(PDK_ROOT) yosys -q -l $(LOGIC_BUILD)/synth.log -c logic/synth.tcl

# Write the SPICE netlist
$(LOGIC_SPICE): $(LOGIC_JSON) logic/spice_netlist.py
	python3 logic/spice_netlist.py $(LOGIC_JSON) $@ \
	    --kit $(LOGIC_KIT)/spice/sky130_fd_sc_hd.spice \
	    --report $(LOGIC_BUILD)/ragscale_logic.cells

test-logic: test-logic-rtl test-logic-gates

# Run the bench on the RTL
test-logic-rtl:
	@mkdir -p $(LOGIC_BUILD)/sim
	iverilog -g2012 -o $(LOGIC_BUILD)/sim/rtl.vvp $(LOGIC_TB) $(LOGIC_RTL)
	vvp -n $(LOGIC_BUILD)/sim/rtl.vvp 2>&1 | tee $(LOGIC_BUILD)/sim/rtl.log
	@grep -Eq $(LOGIC_PASSED) $(LOGIC_BUILD)/sim/rtl.log || \
	    { echo "test-logic-rtl: failed, see $(LOGIC_BUILD)/sim/rtl.log"; exit 1; }

# Run the bench on the gate-level netlist
test-logic-gates: $(LOGIC_GATES)
	@mkdir -p $(LOGIC_BUILD)/sim
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o $(LOGIC_BUILD)/sim/gates.vvp \
	    $(LOGIC_TB) $(LOGIC_GATES) $(LOGIC_MODELS)
	vvp -n $(LOGIC_BUILD)/sim/gates.vvp 2>&1 | tee $(LOGIC_BUILD)/sim/gates.log
	@grep -Eq $(LOGIC_PASSED) $(LOGIC_BUILD)/sim/gates.log || \
	    { echo "test-logic-gates: failed, see $(LOGIC_BUILD)/sim/gates.log"; exit 1; }

# Run the benches around the model on the RTL and on the gate-level netlist
test-model-logic: $(LOGIC_GATES)
	@rm -rf $(LOGIC_MODEL_RUN) && mkdir -p $(LOGIC_MODEL_RUN)
	SIGNOFF_DIR=$(LOGIC_MODEL_RUN) PDK_ROOT=$(PDK_ROOT) python3 benches/logic.py >$(LOGIC_MODEL_RUN)/bench.log 2>&1; \
	    status=$$?; cat $(LOGIC_MODEL_RUN)/bench.log; \
	    test $$status -eq 0 || { echo "test-model-logic: benches/logic.py exited with $$status"; exit 1; }
	@grep -qx 'failures = 0' $(LOGIC_MODEL_RUN)/bench.log && grep -qx 'reset_unknowns = 0' $(LOGIC_MODEL_RUN)/bench.log || \
	    { echo "test-model-logic: failed, see $(LOGIC_MODEL_RUN)"; exit 1; }
	@echo "test-model-logic: passed"

# Run the transistor-level smoke test
test-logic-spice: $(LOGIC_SPICE)
	PDK_ROOT=$(PDK_ROOT) python3 tests/logic/spice_smoke.py \
	    --netlist $(LOGIC_SPICE) --out $(LOGIC_BUILD)/smoke

# Route, time and simulate the logic in the stock OpenROAD flow
flow:
	PDK_ROOT=$(PDK_ROOT) python3 flow/flow.py build/flow
