#!/usr/bin/env bash
# ==========================================================================
# build.sh   Compile the divider's logic view for ngspice
# ==========================================================================
# Usage: build.sh [ROOT]
# Writes divider_logic.vvp in the current folder, which is where d_cosim
# looks for it. ROOT defaults to $ROOT, then to this script's project.
set -uo pipefail

root=${1:-${ROOT:-$(cd "$(dirname "$0")/../.." && pwd)}}
cells=${PDK_ROOT:-}/sky130A/libs.ref/sky130_fd_sc_hd/verilog

# ngspice's log carries the message, and signoff voids a run whose log
# holds an error line
fail() { echo "Error: divider_logic: $*"; rm -f divider_logic.vvp; exit 1; }

command -v iverilog >/dev/null || fail "missing tool: iverilog"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
for file in "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" \
            "$root/rtl/divider.sv" "$root/rtl/cosim/divider_logic.sv"; do
  [ -s "$file" ] || fail "missing file: $file"
done

# 40 ps in the flip-flops, the co-simulation's 200 ps output delay and half
# of the output bridges' 140 ps ramp give the 0.31 ns from the clock root to
# Q of the routed netlist at tt. The flip-flops need a delay of their own, so
# that the second stage samples the first before it changes.
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0.04 -s divider_logic -o divider_logic.vvp \
  "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" \
  "$root/rtl/divider.sv" "$root/rtl/cosim/divider_logic.sv" > divider_logic.compile.log 2>&1 \
  || { cat divider_logic.compile.log; fail "the RTL does not compile"; }
[ -s divider_logic.vvp ] || fail "no divider_logic.vvp written"
