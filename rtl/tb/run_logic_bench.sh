#!/bin/bash
# Logic bench runner

set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
out="$root/build/rtl"
mkdir -p "$out"

# Compile the RTL with its testbench
echo "compiling gc_logic_tb"
sources=()
while read -r file; do
    [ -n "$file" ] && sources+=("$root/rtl/$file")
done < "$root/rtl/gc_logic.f"
iverilog -g2012 -Wall -Wno-timescale -o "$out/gc_logic_tb.vvp" -s gc_logic_tb \
    "$root/rtl/tb/gc_logic_tb.sv" "${sources[@]}"

# Run it, keeping a log
echo "running gc_logic_tb"
status=0
vvp -n "$out/gc_logic_tb.vvp" | tee "$out/gc_logic_tb.log" || status=$?

# A run that ends without its summary has crashed
if ! grep -q '^failures = 0$' "$out/gc_logic_tb.log"; then
    echo "logic bench failed (status $status)" >&2
    exit 1
fi
exit "$status"
