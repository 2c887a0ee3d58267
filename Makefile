# belpac build and test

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
