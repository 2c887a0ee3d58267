# belpac build and test

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
NETLIST_DIR := build/netlist
LAYOUT_DIR := build/layout
CELLS := belpac_driver belpac_enable belpac_switch belpac_bias belpac_detector belpac_comparator
NETLISTS := $(CELLS:%=$(NETLIST_DIR)/%.spice)
ARRAY_NETLIST := $(NETLIST_DIR)/belpac_switch_array.spice
ARRAY_GDS := $(LAYOUT_DIR)/belpac_switch_array.gds
ARRAY_MERGED := $(LAYOUT_DIR)/belpac_switch_array.merged.spice
COSIM_DIR := build/cosim
SEQUENCER_COSIM := $(COSIM_DIR)/belpac_sequencer_cosim.vvp

.PHONY: all netlists layout extracted cosim clean

all: netlists layout extracted cosim

netlists: $(NETLISTS) $(ARRAY_NETLIST)

# netlist each leaf cell as a subcircuit
$(NETLIST_DIR)/%.spice: xschem/%.sch
	@mkdir -p $(NETLIST_DIR) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o $(NETLIST_DIR) --netlist_filename $*.spice $<
	@grep -q '^\.subckt $*' $@ || { echo "no subcircuit in $@"; rm -f $@; exit 1; }

# gather the switch array with its leaf cells, for LVS of the drawn core
$(ARRAY_NETLIST): spice/belpac_switch_array.spice $(NETLIST_DIR)/belpac_enable.spice $(NETLIST_DIR)/belpac_switch.spice
	cat $^ > $@

# draw the switch array from its Magic script
layout: $(ARRAY_GDS)

$(ARRAY_GDS): layout/belpac_switch_array.tcl
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null
	@test -s $@ || { echo "magic wrote no $@"; exit 1; }

# extract the drawn array with the LVS match, then merge each device's parallel fingers
extracted: $(ARRAY_MERGED)

$(ARRAY_MERGED): $(ARRAY_GDS) $(ARRAY_NETLIST) layout/merge_parallel.py
	signoff extract signoff/belpac_switch_array.toml belpac_switch_array
	python3 layout/merge_parallel.py build/extracted/belpac_switch_array.spice $@

# compile the sequencer with its tester for ngspice's Icarus bridge
# The wrapper comes first, so that the sequencer takes its timescale.
cosim: $(SEQUENCER_COSIM)

$(SEQUENCER_COSIM): benches/belpac_sequencer_cosim.sv rtl/belpac_sequencer.sv
	@mkdir -p $(COSIM_DIR)
	iverilog -g2012 -Wall -Wno-timescale -s belpac_sequencer_cosim -o $@ $^

clean:
	rm -rf build

# main job and tests
.PHONY: deps power test unit signoff pending

# install the Python packages and Verilator, and check the machine's tools
deps:
	python3 -m pip install -q --disable-pip-version-check numpy pytest
	@command -v verilator >/dev/null || { apt-get update -q && apt-get install -y -q verilator; }
	@for tool in xschem ngspice magic netgen klayout iverilog vvp verilator yosys openroad signoff; do \
	    command -v $$tool >/dev/null || { echo "$$tool is not installed"; exit 1; }; done
	@test -d $(PDK_ROOT)/sky130A || { echo "no sky130A under $(PDK_ROOT)"; exit 1; }
	@test -f $${FLOW_HOME:-/opt/orfs/flow}/Makefile || { echo "no OpenROAD-flow-scripts in FLOW_HOME"; exit 1; }

# run the power bench at tt and list the rows it misses
# signoff sim exits 1 for a missed row as well as for a failed run, so the run is judged by its figures.
# --corner tt also judges the rows whose corners name another corner, so those are listed apart.
power: deps all
	@signoff sim signoff/belpac.toml power --corner tt | tee build/power.log || true
	@grep -q '^power tt: pout_dbm=' build/power.log || { echo "power: the bench did not run"; exit 1; }
	@python3 signoff/missed_rows.py signoff/belpac.toml build/power.log tt

unit: deps
	python3 -m pytest -q

# judge every configuration in signoff/, whole
signoff: deps all
	@set -e; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	    echo "signoff run $$config"; signoff run $$config; done

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

test: deps unit pending signoff

# runs outside CI, each recorded in the README
.PHONY: window crossings gate_cost vcas_cost nor_trip layout_picture flow model_corners datasheet minimum_clock code_settling driver_returns bench_times

# run one bench at the corner that bounds it
# A missed row makes signoff sim exit non-zero, so each run goes on to the next.
window: deps all
	-signoff sim signoff/belpac.toml power --corner ss_hot
	-signoff sim signoff/belpac.toml control --corner ff_cold
	-signoff sim signoff/belpac.toml ripple --corner ss_cold

# run each block's shortest bench once at every process crossing
# A missed row is a finding, so every crossing runs and the table is printed before make fails.
CROSSING_JOBS ?= 2
crossings: deps all
	python3 crossings/run_crossings.py --jobs $(CROSSING_JOBS)

# estimate the cost of the drawn gate resistance at ss_hot, on the schematic
gate_cost: deps netlists
	-signoff sim signoff/belpac.toml power --corner ss_hot --schematic
	-signoff sim estimates/belpac_gate_cost.toml power --corner ss_hot

# estimate the cost of the drawn vcas path at ss_hot and ff_cold, on the schematic
# Each pair of runs goes to its own folder, so the two views can be compared afterwards.
VCAS_BENCHES := power idle codestep
vcas_cost: deps netlists
	@for bench in $(VCAS_BENCHES); do \
	    signoff sim signoff/belpac.toml $$bench --corner ss_hot,ff_cold --schematic --samples 0 -j 2 \
	        --out build/vcas_cost/without/$$bench | grep -v '^row' || true; \
	    signoff sim estimates/belpac_vcas_cost.toml $$bench --corner ss_hot,ff_cold -j 2 \
	        --out build/vcas_cost/with/$$bench | grep -v '^row' || true; \
	done

# find the NOR's trip point in an enabled unit at every signed-off corner
nor_trip: deps netlists
	signoff sim estimates/belpac_nor_trip.toml nortrip --corner tt,ss_hot,ss_cold,ff_cold,ff_hot -j 2

# draw the picture of the switch array for the documents
layout_picture: layout
	$${PYTHON_EXE:-python3} layout/belpac_switch_array_png.py

# take the sequencer through the stock OpenROAD flow and time it at both corners
flow: deps
	bash flow/run_flow.sh

# run the model bench at the four other corners and keep each run's figures in build/model
# A corner where the model misses is a finding, so every corner runs.
model_corners: deps all
	@mkdir -p build/model
	@for corner in ss_hot ss_cold ff_cold ff_hot; do \
	    echo "model bench at $$corner"; \
	    signoff sim signoff/belpac.toml model --corner $$corner > build/model/$$corner.log 2>&1 || true; \
	    cp build/signoff/belpac.sim.model/spec/model/$$corner/command.log build/model/$$corner.figures.log \
	        || echo "model bench at $$corner: no figures"; \
	    grep '^error_db' build/model/$$corner.figures.log || echo "model bench at $$corner: no error_db"; \
	done

# run the benches that the datasheet plots, on the extracted core and on the schematic, then draw
# the plots and write the tables, which also read the last whole sign-off run and make model_corners
# Each run is copied out of signoff's folder, which the next run of the same bench empties.
DATASHEET_RUNS := power:tt control:tt ripple:ss_cold stability:tt
datasheet: deps all
	@python3 -m pip install -q --disable-pip-version-check matplotlib
	@rm -rf build/datasheet
	@set -e; for source in extracted schematic; do \
	    flag=$$( [ $$source = schematic ] && echo --schematic || true ); \
	    for run in $(DATASHEET_RUNS) $$( [ $$source = extracted ] && echo model:tt sequence:tt || true ); do \
	        bench=$${run%%:*}; corner=$${run##*:}; \
	        echo "datasheet: $$bench at $$corner on the $$source"; \
	        signoff sim signoff/belpac.toml $$bench --corner $$corner --samples 0 $$flag > /dev/null || true; \
	        mkdir -p build/datasheet/$$source/$$bench; \
	        cp -r build/signoff/belpac.sim.$$bench/spec/$$bench/$$corner build/datasheet/$$source/$$bench/; \
	    done; \
	done
	python3 doc/datasheet_figures.py build/datasheet build/signoff/belpac/spec build/model

# run the self-test at the least test clock, 5 MHz, and at 50 MHz, at both hot corners
# The held-off step after branch 3 is the case that the hold capacitors' creep threatens.
minimum_clock: deps all
	-signoff sim signoff/belpac.toml selftest --corner ss_hot,ff_hot --samples 0 --at tclk=20n,200n -j 4 \
	    --out build/signoff/belpac.sim.minimum_clock

# turn branch 0 on and off at code 14 and track rf_drive, vcas, the drain and the output
# This shows which node sets the control bench's settling.
code_settling: deps all
	-signoff sim estimates/belpac_code_settling.toml settling --corner ss_cold --samples 0 \
	    --out build/signoff/belpac.sim.code_settling

# run the driver's stability bench at every corner with 0.5 nH and 0.1 ohm in its returns,
# then with each coil 10 % low and high, and keep the figures in build/driver_returns.log
DRIVER_COILS := coil_input coil_tank coil_feed coil_load
driver_returns: deps all
	@mkdir -p build
	@rm -f build/driver_returns.log
	@for move in nominal $(DRIVER_COILS); do \
	    at=$$( [ $$move = nominal ] || echo "--at $$move=0.9,1.1" ); \
	    echo "driver returns: $$move"; \
	    signoff sim estimates/belpac_driver_returns.toml stability_returns --samples 0 -j 2 $$at \
	        --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --out build/signoff/driver_returns.$$move \
	        | grep '^stability_returns\|^row' | sed "s/^/$$move: /" | tee -a build/driver_returns.log || true; \
	done

# print the CPU minutes of each bench of the last whole run of a configuration
BENCH_TIMES_CONFIG ?= belpac
bench_times:
	python3 doc/bench_times.py build/signoff/$(BENCH_TIMES_CONFIG)
