#!/usr/bin/env bash
# belpac sequencer through the stock flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
run=$root/build/flow
design=$run/design
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
orfs=(make -f "${FLOW_HOME:-/opt/orfs/flow}/Makefile" DESIGN_CONFIG="$design/config.mk")

# copy the design into an empty run folder
rm -rf "$run"
mkdir -p "$design"
cp "$root/rtl/belpac_sequencer.sv" "$root/flow/belpac_sequencer.sdc" "$root/flow/config.mk" "$design/"

# repair timing on the built tree
cat > "$design/post_cts.tcl" <<'TCL'
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)
repair_timing_helper
detailed_placement
TCL

# time the routed design with one corner loaded
cat > "$design/sta.tcl" <<'TCL'
set corner $::env(STA_CORNER)
foreach lib $::env([string toupper $corner]_LIB_FILES) { read_liberty $lib }
read_db $::env(RESULTS_DIR)/6_final.odb
read_spef $::env(RESULTS_DIR)/6_final.spef
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)

# Read the parasitics again, because the SDC's loads are timed wrongly until then.
read_spef $::env(RESULTS_DIR)/6_final.spef
set_cmd_units -time ns
set report $::env(REPORTS_DIR)/sta_$corner.rpt
report_worst_slack -max -digits 4 > $report
report_worst_slack -min -digits 4 >> $report
check_setup -verbose >> $report
TCL

# run the flow from the run folder, which keeps FLOW_HOME clean
echo "flow: running ORFS to the routed design (log in build/flow/flow.log)"
if ! (cd "$run" && "${orfs[@]}" finish) > "$run/flow.log" 2>&1; then
    tail -n 20 "$run/flow.log" >&2
    echo "flow: the ORFS run failed" >&2
    exit 1
fi

# time both corners
for corner in slow fast; do
    echo "flow: timing the routed design at the $corner corner"
    if ! (cd "$run" && "${orfs[@]}" run RUN_SCRIPT="$design/sta.tcl" STA_CORNER=$corner \
            RUN_LOG_NAME_STEM=sta_$corner) > "$run/sta_$corner.log" 2>&1; then
        tail -n 20 "$run/sta_$corner.log" >&2
        echo "flow: the $corner timing run failed" >&2
        exit 1
    fi
done

# print the figures
PYTHONPATH="$root/benches" python3 -m measure.flow "$run"
