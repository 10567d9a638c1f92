#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out="$root/build/cosim"
sources=(pi_filter freq_counter lock_detect loop_core)

# FRESH BUILD FOLDER
# vlnggen stops if it finds a stale inputs.h beside it.
rm -rf "$out"
mkdir -p "$out"
cd "$out"

# VERILATOR LIBRARY
# vlnggen names the library after the first .v argument, so with .sv sources
# it writes a bare .so, which is renamed here.
arguments=(--top-module loop_core)
for name in "${sources[@]}"; do
    arguments+=("$root/rtl/$name.sv")
done
ngspice vlnggen -- "${arguments[@]}" > vlnggen.log 2>&1 || true

if [[ ! -f .so ]]; then
    tail -n 30 vlnggen.log >&2
    echo "cosim_build: vlnggen made no library, see $out/vlnggen.log" >&2
    exit 1
fi
mv .so loop_core.so

echo "$out/loop_core.so"
