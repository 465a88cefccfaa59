#!/usr/bin/env bash
# ==========================================================================
# run_flow.sh   Divider through the stock flow, with its figures
# ==========================================================================
# Usage: flow/run_flow.sh [SPICE]
# Runs from the project's root, in $SIGNOFF_DIR or else build/divider_flow.
# With SPICE, also writes the divider's subcircuit there.
set -euo pipefail

root=$(pwd)
work=${SIGNOFF_DIR:-build/divider_flow}
spice=${1:-}

fail() { echo "run_flow: $*" >&2; exit 1; }

# Tools, kit and flow
for tool in make yosys openroad iverilog vvp python3; do
  command -v "$tool" >/dev/null || fail "missing tool: $tool"
done
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME holds no flow"
[ -f "$root/flow/config.mk" ] || fail "run from the project's root"

mkdir -p "$work"
work=$(cd "$work" && pwd)
flow="$work/flow"
results="$flow/results/sky130hd/divider/base"
rm -rf "$flow"

# --------------------------------------------------------------------------
# Flow, RTL to routed layout
# --------------------------------------------------------------------------

start=$(date +%s)
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$flow" \
     > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  fail "the flow stopped, see $work/flow.log"
fi
echo "run_flow: flow took $(( $(date +%s) - start )) s" >&2

# --------------------------------------------------------------------------
# Slack, one corner an OpenROAD run
# --------------------------------------------------------------------------

lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
for corner in slow:ss_n40C_1v60 fast:ff_n40C_1v95; do
  name=${corner%%:*}
  RESULTS="$results" LIBERTY="$lib/sky130_fd_sc_hd__${corner#*:}.lib" \
  SDC="$root/flow/constraint.sdc" OUT="$work/timing_$name.txt" \
    openroad -exit -no_init "$root/flow/timing.tcl" > "$work/timing_$name.log" 2>&1 \
    || { tail -n 20 "$work/timing_$name.log" >&2; fail "timing at $name failed"; }
done

python3 -m primereceiver.flow_figures \
  --corner "slow=$work/timing_slow.txt" --corner "fast=$work/timing_fast.txt" \
  --metrics "$flow/logs/sky130hd/divider/base/5_2_route.json" \
  --drc "$flow/reports/sky130hd/divider/base/5_route_drc.rpt"

# --------------------------------------------------------------------------
# Testbench and reset test on the routed netlist
# --------------------------------------------------------------------------

bash "$root/rtl/tb/run_divider.sh" "$results/6_final.v" netlist_

if [ -n "$spice" ]; then
  python3 -m primereceiver.divider_spice "$results/6_final.v" "$results/6_final.spef" \
    --output "$spice"
  echo "run_flow: wrote $spice" >&2
fi
