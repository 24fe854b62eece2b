#!/bin/sh
# ============================================================================
# logic_reset.sh      Icarus reset test of the synthesised calib
# ============================================================================
set -eu
cells="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog"
out="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$out"

iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o "$out/logic_reset.vvp" \
    "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" \
    build/calib/calib.v benches/logic_reset.v
vvp -n "$out/logic_reset.vvp" > "$out/logic_reset.log"

# A run that stops before its last line, or never calibrates between the
# resets, has not tested the reset
grep -q '^calibrated_done = 1$' "$out/logic_reset.log"
grep -E '^(#|reset_unknowns|reset_samples) ' "$out/logic_reset.log" || true
grep -E '^reset_unknowns = [0-9]+$' "$out/logic_reset.log" > /dev/null
