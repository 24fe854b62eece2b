#!/bin/sh
# ------------------------------------------------------------------------------
# netlist_amp.sh  amp netlist and its loop-probe copy
# ------------------------------------------------------------------------------
set -e
cd "$(dirname "$0")/.."
mkdir -p "$HOME/.xschem" build

xschem -n -s -q -x --rcfile "$PDK_ROOT/sky130A/libs.tech/xschem/xschemrc" \
    --tcl 'set undo_type memory' --tcl 'set top_subckt 1' --tcl 'set top_is_subckt 1' \
    -o build xschem/amp.sch >/dev/null

# The stability bench needs the loops opened at the input-pair and CMFB gates,
# which are internal nodes, so the copy brings those gates out as extra ports.
awk '
/^\.subckt amp / { sub(/^\.subckt amp /, ".subckt amp_probe "); print $0 " probe_iop probe_ion probe_cm cm_sense"; next }
$1 == "XMINP" { $3 = "probe_iop" }
$1 == "XMINN" { $3 = "probe_ion" }
$1 == "XMCMS" { $3 = "probe_cm" }
{ print }
' build/amp.spice > build/amp_probe.spice

grep -q '^\.subckt amp vdd vss iop ion outp outn amp_gain\[1\] amp_gain\[0\] ib_amp vcm pd$' build/amp.spice
test "$(grep -c 'probe_' build/amp_probe.spice)" -eq 4
