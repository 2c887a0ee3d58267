# belpac sequencer on sky130hd

design := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
kit_lib := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = belpac_sequencer
export PLATFORM = sky130hd
export VERILOG_FILES = $(design)belpac_sequencer.sv
export SDC_FILE = $(design)belpac_sequencer.sdc
export SYNTH_HDL_FRONTEND = slang
export NUM_CORES = 2

# floorplan
# With the default 1 um margin, detailed routing needed 27 passes to clear a met3 spacing
# violation between a pin and VDD at the die edge. A 3 um margin clears it in 4.
export CORE_UTILIZATION = 30
export CORE_MARGIN = 3

# repair at both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(kit_lib)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(kit_lib)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Hold is repaired to 100 ps, because the flow times both corners in one session and
# its hold slack can differ slightly from the one-corner runs that give the figures.
export HOLD_SLACK_MARGIN = 0.1

# The port budgets follow the clock tree, so timing is repaired after CTS with the SDC read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(design)post_cts.tcl
export SEQUENCER_SDC = $(SDC_FILE)
