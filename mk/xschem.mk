# xschem netlists

XSCHEM ?= xschem
XSCHEM_RC := xschem/xschemrc
XSCHEM_OUT := build/xschem
XSCHEM_SCHEMATICS := $(sort $(wildcard xschem/*.sch))
XSCHEM_SYMBOLS := $(wildcard xschem/*.sym)
XSCHEM_NETLISTS := $(patsubst xschem/%.sch,$(XSCHEM_OUT)/%.spice,$(XSCHEM_SCHEMATICS))

# Netlist the top level as a subcircuit. Keep the undo buffer in memory,
# because runs started in the same second collide on the disk one and exit 1.
XSCHEM_FLAGS := -n -s -q -x --rcfile $(XSCHEM_RC) --tcl 'set top_is_subckt 1; set undo_type memory'

.PHONY: xschem
xschem: $(XSCHEM_NETLISTS)

# netlist one schematic
# Make HOME/.xschem first, because xschem can exit 1 without a netlist when it
# is missing. Check the netlist itself too, because xschem can exit 0 after an error.
$(XSCHEM_OUT)/%.spice: xschem/%.sch $(XSCHEM_SYMBOLS) $(XSCHEM_RC)
	@mkdir -p $(XSCHEM_OUT) "$${HOME:?HOME is not set}/.xschem"
	@rm -f $@
	$(XSCHEM) $(XSCHEM_FLAGS) -o $(XSCHEM_OUT) $<
	@test -s $@ || { echo "xschem.mk: $< gave no netlist, $@ is missing or empty" >&2; rm -f $@; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "xschem.mk: $@ has no .subckt $* line" >&2; rm -f $@; exit 1; }
	@grep -q '^\.ends' $@ || { echo "xschem.mk: $@ has no .ends line" >&2; rm -f $@; exit 1; }
