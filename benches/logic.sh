#!/bin/sh
# ============================================================================
# logic.sh            Logic bench around the model, then the reset test
# ============================================================================
set -u
out="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$out"
status=0

# Self-checking bench on the model's nominal parameters
rm -f "$out/logic_tb.log" "$out/logic_sweep.csv"
if iverilog -g2012 -o "$out/logic_tb.vvp" model/channel.sv rtl/calib.sv benches/logic_tb.sv \
        && vvp -n "$out/logic_tb.vvp" +sweep_csv="$out/logic_sweep.csv" > "$out/logic_tb.log" 2>&1; then
    grep '^# ' "$out/logic_tb.log"
else
    echo "logic.sh: the logic bench did not run, see $out/logic_tb.log" >&2
    status=1
fi

# A bench that stops before its count, or leaves the sweep short, has not
# checked every case
cases=0
rows=0
if [ -f "$out/logic_tb.log" ]; then
    cases=$(grep -c '^# case ' "$out/logic_tb.log" || true)
fi
if [ -f "$out/logic_sweep.csv" ]; then
    rows=$(wc -l < "$out/logic_sweep.csv")
fi
if [ "$cases" -gt 0 ] && [ "$rows" -eq 61 ] \
        && grep -q "^# logic_tb: $cases cases$" "$out/logic_tb.log" \
        && [ "$(grep -c -E '^failures = [0-9]+$' "$out/logic_tb.log")" -eq 1 ]; then
    grep -E '^failures = [0-9]+$' "$out/logic_tb.log"
else
    echo "logic.sh: the logic bench did not finish its cases ($cases cases, $rows sweep rows)" >&2
    status=1
fi

# Reset test on the synthesised netlist
if ! sh benches/logic_reset.sh; then
    echo "logic.sh: the reset test did not run" >&2
    status=1
fi

exit $status
