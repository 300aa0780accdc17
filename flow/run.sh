#!/usr/bin/env bash
# Controller through the stock OpenROAD flow, then its figures from the flow's reports
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
work="$root/build/flow"

# Fresh run folder
rm -rf "$work"
mkdir -p "$work"

# The flow runs from our own folder, so nothing lands in FLOW_HOME
flow() {
    make --no-print-directory -C "$work" --file="$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$root/flow/config.mk" FLOW_DIR="$root/flow" \
        KIT_LIB="$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib" \
        WORK_HOME="$work" NUM_CORES=2 "$@"
}

flow finish > "$work/flow.log" 2>&1 || { tail -40 "$work/flow.log"; exit 1; }

# Figures, with every antenna cell on an input net of the routed netlist
# counted as a violation
cd "$root"
python3 -m thermo.flow_report "$work"
