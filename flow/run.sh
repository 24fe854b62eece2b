#!/bin/sh
# ============================================================================
# run.sh              calib through the stock OpenROAD flow
# ============================================================================
set -eu
root=$(pwd)
work="${SIGNOFF_DIR:-build/flow}/orfs"

# The flow's make skips stages whose outputs exist, so every run starts empty
rm -rf "$work"
mkdir -p "$work"
work=$(cd "$work" && pwd)

# Yosys's abc hangs under a long TMPDIR or a dumb terminal
scratch=$(mktemp -d /tmp/orfs.XXXXXX)
trap 'rm -rf "$scratch"' EXIT
export TMPDIR="$scratch" TERM=xterm

# Flow, run from its own work folder so that no tool writes into the tree
start=$(date +%s)
FLOW_HOME="${FLOW_HOME:-/opt/orfs/flow}"
if ! (cd "$work" && make -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        NUM_CORES="${NUM_CORES:-2}" > "$work/flow.log" 2>&1); then
    tail -n 40 "$work/flow.log" >&2
    echo "run.sh: the flow failed, see $work/flow.log" >&2
    exit 1
fi
echo "# flow took $(( $(date +%s) - start )) s"

python3 scripts/flow_report.py "$work" --platform sky130hd --design calib
