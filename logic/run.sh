#!/usr/bin/env bash
# Run the logic benches in Icarus
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work="${SIGNOFF_DIR:-$root/build/logic}/logic"

# Start from an empty folder
rm -rf "$work"
mkdir -p "$work"
cd "$work"

# Compile both benches
echo "run.sh: compiling in $work" >&2
iverilog -g2012 -I "$root/model" -o search.vvp "$root/logic/herd_trim_sar_tb.sv" \
  "$root/logic/herd_trim_sar.sv" "$root/model/herd_model.sv"
iverilog -g2012 -o reset.vvp "$root/logic/herd_trim_sar_reset_tb.sv" "$root/logic/herd_trim_sar.sv"

# Run one bench and pass on its figure
# The bench's own lines go to stderr as it runs, so that stdout carries only the figure, and a
# bench that stops before printing its figure fails the run.
run_bench() {
  local bench=$1 figure=$2 line
  echo "run.sh: running $bench, log in $work/$bench.log" >&2
  if ! vvp -n "$bench.vvp" 2>&1 | tee "$bench.log" >&2; then
    echo "run.sh: $bench stopped with an error" >&2
    return 1
  fi
  if ! line=$(grep -E "^$figure = [0-9]+$" "$bench.log" | tail -n 1); then
    echo "run.sh: $bench printed no $figure" >&2
    return 1
  fi
  echo "$line"
}

run_bench search failures
run_bench reset reset_unknowns
