#!/usr/bin/env bash
# Phase noise by source plot
# This script generates doc/img/phase_noise_by_source.png from tests/cases/pnoise/ring_tt.case.
set -euo pipefail
cd "$(dirname "$0")/../.."

gcnoise=${GCNOISE:-build/cmake/pnoise/gcnoise}
case_file=tests/cases/pnoise/ring_tt.case
table=build/pnoise/plot/phase_noise_by_source.dat
image=doc/img/phase_noise_by_source.png
for needed in "$gcnoise" "$case_file"; do
  [[ -e $needed ]] || { echo "phase_noise_by_source: $needed is missing" >&2; exit 1; }
done
command -v gnuplot >/dev/null || { echo "phase_noise_by_source: gnuplot is not installed" >&2; exit 1; }

# Split the ring spectrum by source
echo "phase_noise_by_source: splitting $case_file"
mkdir -p "$(dirname "$table")"
"$gcnoise" split "$case_file" --out "$table" --steps 61 >/dev/null
columns=$(head -1 "$table" | wc -w)

# Plot every source over the total and the compact equations
# A source is drawn only where it comes within 50 dB of the total, to keep the plot readable.
echo "phase_noise_by_source: plotting $columns columns into $image"
gnuplot <<PLOT
set terminal pngcairo size 760,480 font "DejaVu Sans,9"
set output "$image"
set logscale x
set format x "%.0s%cHz"
set xlabel "offset from the carrier"
set ylabel "phase noise, dBc/Hz"
set title "Ring phase noise by source, typical corner, schematic (estimate, delay-line relation)" noenhanced
set grid
set key outside right noenhanced
set xrange [1e4:1e8]
set yrange [-180:-40]
set linetype 1 lc rgb "#1f77b4"
set linetype 2 lc rgb "#aec7e8"
set linetype 3 lc rgb "#d62728"
set linetype 4 lc rgb "#ff9896"
set linetype 5 lc rgb "#2ca02c"
set linetype 6 lc rgb "#98df8a"
set linetype 7 lc rgb "#9467bd"
set linetype 8 lc rgb "#c5b0d5"
set linetype 9 lc rgb "#8c564b"
set linetype 10 lc rgb "#c49c94"
set linetype cycle 10
plot "$table" using 1:2 with lines lw 3 lc rgb "black" title "total", \
     "$table" using 1:3 with lines lw 2 dt 2 lc rgb "gray40" title "eqs. 3.16 and 3.17", \
     for [c=4:$columns] "$table" using 1:(column(c) > column(2) - 50 ? column(c) : NaN) with lines lw 1.5 lt (c - 3) title columnhead(c)
PLOT
echo "phase_noise_by_source: wrote $image"
