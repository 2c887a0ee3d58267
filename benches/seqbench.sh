#!/usr/bin/env bash
# belpac sequencer bench in Icarus
set -euo pipefail

work="${SIGNOFF_DIR:-build/seqbench}"
mkdir -p "$work"

# compile the bench first, so that the sequencer and the model take its timescale
echo "seqbench: compiling the sequencer, the model and the bench"
iverilog -g2012 -Wall -Wno-timescale -o "$work/seqbench.vvp" -s belpac_seqbench \
    benches/belpac_seqbench.sv rtl/belpac_sequencer.sv rtl/belpac_model.sv

# print the failures, then both figures, which the bench writes only at its end
echo "seqbench: running"
vvp -n "$work/seqbench.vvp" > "$work/seqbench.log"
grep '^seqbench: FAIL' "$work/seqbench.log" || true
grep -E '^(failures|unknown_outputs) = [0-9]+$' "$work/seqbench.log"
test "$(grep -cE '^(failures|unknown_outputs) = [0-9]+$' "$work/seqbench.log")" -eq 2
