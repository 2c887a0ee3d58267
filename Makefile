# belpac build and test

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLIST_DIR := build/netlist
CELLS := belpac_driver belpac_enable belpac_switch belpac_bias belpac_detector belpac_comparator
NETLISTS := $(CELLS:%=$(NETLIST_DIR)/%.spice)

.PHONY: all netlists clean

all: netlists

netlists: $(NETLISTS)

# netlist each leaf cell as a subcircuit
$(NETLIST_DIR)/%.spice: xschem/%.sch
	@mkdir -p $(NETLIST_DIR) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o $(NETLIST_DIR) --netlist_filename $*.spice $<
	@grep -q '^\.subckt $*' $@ || { echo "no subcircuit in $@"; rm -f $@; exit 1; }

clean:
	rm -rf build

# main job and tests
.PHONY: deps power test unit signoff pending

# install the Python packages and check the machine's tools
deps:
	python3 -m pip install -q --disable-pip-version-check numpy pytest
	@for tool in xschem ngspice signoff; do \
	    command -v $$tool >/dev/null || { echo "$$tool is not installed"; exit 1; }; done
	@test -d $(PDK_ROOT)/sky130A || { echo "no sky130A under $(PDK_ROOT)"; exit 1; }

power: deps netlists
	signoff sim signoff/belpac.toml power --corner tt

unit: deps
	python3 -m pytest -q

# judge every configuration in signoff/, whole
signoff: deps netlists
	@set -e; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	    echo "signoff run $$config"; signoff run $$config; done

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

test: deps unit pending signoff

# design window runs, outside CI: one bench at the corner that bounds it
# A missed row makes signoff sim exit non-zero, so each run goes on to the next.
.PHONY: window
window: deps netlists
	-signoff sim signoff/belpac.toml power --corner ss_hot
	-signoff sim signoff/belpac.toml control --corner ff_cold
	-signoff sim signoff/belpac.toml ripple --corner ss_cold
