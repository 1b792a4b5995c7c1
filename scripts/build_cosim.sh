#!/bin/bash
# Co-simulation model build

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out="$root/build/cosim"
model="$out/gc_logic_cosim.vvp"
card="$out/gc_logic_model.spice"

# ngspice folds strings in the netlist to lower case, and the path is absolute
if [[ "$out" =~ [A-Z[:space:]] ]]; then
    echo "build_cosim: $out has capitals or spaces, which ngspice would change in the model path" >&2
    exit 1
fi

mkdir -p "$out"
rm -f "$model" "$card"

# Compile the wrapper first, so that its timescale covers the RTL
echo "build_cosim: compiling gc_logic_cosim"
sources=("$root/benches/cosim/gc_logic_cosim.sv")
while read -r file; do
    [ -n "$file" ] && sources+=("$root/rtl/$file")
done < "$root/rtl/gc_logic.f"
iverilog -g2012 -Wall -Wno-timescale -o "$model" -s gc_logic_cosim "${sources[@]}"

# Write the model path that the subcircuit includes
echo "build_cosim: writing $card"
{
    echo "* gc_logic compiled model path"
    echo ".param gc_logic_vvp=\"$model\""
} > "$card"

echo "build_cosim: done"
