#!/usr/bin/env bash
# Build the trim search for d_cosim
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
out="$root/build/sar"

# Start from an empty folder
# vlnggen stops when it finds a header of an earlier failed build in its working folder.
echo "build.sh: cleaning $out"
rm -rf "$out"
mkdir -p "$out"

# Copy the sources under .v names
# vlnggen names the library after the first argument that ends in .v, and Verilator still parses them as SystemVerilog.
cp "$root/logic/herd_trim_sar_cosim.sv" "$out/herd_trim_sar_cosim.v"
cp "$root/logic/herd_trim_sar.sv" "$out/herd_trim_sar.v"

# Keep flags from the environment out of the compile
# A -march=native inherited from the shell miscompiles under gcc 12.2 on some hosts.
unset CFLAGS CXXFLAGS CPPFLAGS LDFLAGS

# Verilate and compile the shared library
echo "build.sh: running vlnggen, log in $out/vlnggen.log"
cd "$out"
status=0
ngspice vlnggen -- --default-language 1800-2017 --top-module herd_trim_sar_cosim -Wall \
  herd_trim_sar_cosim.v herd_trim_sar.v > vlnggen.log 2>&1 || status=$?

# Check the result
if grep -q -- "-march=native" vlnggen.log; then
  echo "build.sh: -march=native reached the compile" >&2
  exit 1
fi
if [[ $status -ne 0 || ! -f herd_trim_sar_cosim.so ]]; then
  echo "build.sh: no library was built (ngspice exit $status)" >&2
  tail -n 20 vlnggen.log >&2
  exit 1
fi
echo "build.sh: built $out/herd_trim_sar_cosim.so"
