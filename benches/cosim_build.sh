#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out="$root/build/cosim"

# LIBRARY
# nenfold_logic is the whole loop logic, which every loop deck co-simulates.
top_sources=(regs sequencer freq_counter freq_search pi_filter lock_detect quad_cal nenfold_logic)

# FRESH BUILD FOLDER
# vlnggen stops if it finds a stale inputs.h beside it.
rm -rf "$out"
mkdir -p "$out"

# VERILATOR LIBRARY
# vlnggen names the library after the first .v argument, so with .sv sources
# it writes a bare .so, which is renamed here. ngspice exits 0 even when
# Verilator fails, so the library file is the only sign of success.
build() {
    local top=$1
    shift
    local work="$out/$top"
    mkdir -p "$work"
    local arguments=(--top-module "$top")
    for name in "$@"; do
        arguments+=("$root/rtl/$name.sv")
    done
    (cd "$work" && ngspice vlnggen -- "${arguments[@]}" > vlnggen.log 2>&1) || true
    if [[ ! -f "$work/.so" ]]; then
        tail -n 30 "$work/vlnggen.log" >&2
        echo "cosim_build: vlnggen made no library for $top, see $work/vlnggen.log" >&2
        exit 1
    fi
    mv "$work/.so" "$out/$top.so"
}

# PORT ORDER
# d_cosim takes the ports in the order vlnggen found them in Verilator's
# header, which must be the order the decks and nenfold/logic_ports.py use.
check_ports() {
    local top=$1 inputs=$2 outputs=$3
    local found_inputs found_outputs
    found_inputs=$(grep -o 'VL_DATA([^,]*,[a-z_]*' "$out/$top/_obj_dir/inputs.h" | sed 's/.*,//' | paste -sd' ')
    found_outputs=$(grep -o 'VL_DATA([^,]*,[a-z_]*' "$out/$top/_obj_dir/outputs.h" | sed 's/.*,//' | paste -sd' ')
    if [[ "$found_inputs" != "$inputs" || "$found_outputs" != "$outputs" ]]; then
        echo "cosim_build: $top ports are '$found_inputs' and '$found_outputs', expected '$inputs' and '$outputs'" >&2
        exit 1
    fi
}

build nenfold_logic "${top_sources[@]}"
check_ports nenfold_logic "din" "dout dtrim dstat"

echo "$out/nenfold_logic.so"
