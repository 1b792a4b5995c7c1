#!/usr/bin/env bash
# Lock transient plot
# This script generates doc/img/lock_transient.png from the loop bench's settling run of a sign-off run.
set -euo pipefail
cd "$(dirname "$0")/../.."

run=${1:-build/signoff/gatherclock}
label=${2:-"the sign-off run in $run"}
corner=${3:-tt}
settle=$run/spec/loop/$corner/model_settle.txt
image=doc/img/lock_transient.png
[[ -f $settle ]] || { echo "lock_transient: $settle is missing" >&2; exit 1; }
command -v gnuplot >/dev/null || { echo "lock_transient: gnuplot is not installed" >&2; exit 1; }

# Plot the phase and the fine code against reference cycles
# Columns of the settling run: cycle, early, fine, prop_up, phase in s, locked.
echo "lock_transient: plotting $settle"
gnuplot <<PLOT
set terminal pngcairo size 760,560 font "DejaVu Sans,9"
set output "$image"
set multiplot layout 2,1 title "Lock from the presets with a 300 ps phase error at $corner, C++ loop model ($label)" noenhanced
set grid
set key top right
set ylabel "fb against reference, ps"
plot "$settle" using 1:(\$5 * 1e12) with lines lw 1.5 lc rgb "#1f77b4" title "phase", \
     "$settle" using 1:(\$6 * 100) with steps lw 1 lc rgb "#2ca02c" title "locked, x 100"
set xlabel "reference cycle"
set ylabel "code"
set yrange [*:*]
plot "$settle" using 1:3 with steps lw 1.2 lc rgb "#d62728" title "fine code"
unset multiplot
PLOT
echo "lock_transient: wrote $image"
