#!/usr/bin/env bash
# ==========================================================================
# run_divider.sh   Divider testbench and reset test in Icarus
# ==========================================================================
# Usage: run_divider.sh [DESIGN.v [PREFIX]]
# DESIGN defaults to rtl/divider.sv. PREFIX names the figures, so a netlist
# run can print netlist_failures beside the RTL's failures.
set -euo pipefail

design=${1:-rtl/divider.sv}
prefix=${2:-}
work=${SIGNOFF_DIR:-build/divider_tb}
cells=${PDK_ROOT:-}/sky130A/libs.ref/sky130_fd_sc_hd/verilog
benches=$(dirname "$0")

fail() { echo "run_divider: $*" >&2; exit 1; }

# Tools and sources
for tool in iverilog vvp; do
  command -v "$tool" >/dev/null || fail "missing tool: $tool"
done
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
for file in "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" "$design"; do
  [ -s "$file" ] || fail "missing file: $file"
done
mkdir -p "$work"

# Compile and run one bench, keep its log, print the figure it must print
run_bench() {
  local bench=$1 figure=$2 log="$work/${prefix}$1.log"
  iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s "$bench" -o "$work/${prefix}$bench.vvp" \
    "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" "$design" "$benches/$bench.sv" \
    > "$work/${prefix}$bench.compile.log" 2>&1 \
    || { cat "$work/${prefix}$bench.compile.log" >&2; fail "$bench does not compile"; }
  vvp -n "$work/${prefix}$bench.vvp" > "$log" 2>&1 || { cat "$log" >&2; fail "$bench did not finish"; }
  grep -E '^(FAIL|unknown output)' "$log" | head -n 20 >&2 || true
  grep -q '\$finish called' "$log" || fail "$bench stopped before its end"

  local value
  value=$(sed -n -E "s/^$figure = ([0-9]+)\$/\1/p" "$log")
  [ "$(printf '%s\n' "$value" | grep -c .)" -eq 1 ] || fail "$bench printed no single $figure"
  echo "${prefix}$figure = $value"
}

run_bench divider_reset_tb unknown_outputs
run_bench divider_tb failures
