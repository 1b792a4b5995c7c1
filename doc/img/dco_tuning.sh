#!/usr/bin/env bash
# DCO tuning curves plot
# This script generates doc/img/dco_tuning.png from the dco_tune bench's tables of a sign-off run.
set -euo pipefail
cd "$(dirname "$0")/../.."

run=${1:-build/signoff/gatherclock}
label=${2:-"the sign-off run in $run"}
image=doc/img/dco_tuning.png
command -v gnuplot >/dev/null || { echo "dco_tuning: gnuplot is not installed" >&2; exit 1; }

# Collect the band ends at each corner
data=build/plot/dco_tuning
mkdir -p "$data"
for corner in tt ss ff; do
  table=$run/spec/dco_tune/$corner/dco_table.csv
  [[ -f $table ]] || { echo "dco_tuning: $table is missing" >&2; exit 1; }
  echo "dco_tuning: reading $table"
  awk -F, 'NR > 1 && $2 == 0 { low[$1] = $3 } NR > 1 && $2 == 255 { high[$1] = $3 }
           END { for (band = 0; band < 64; band++) if ((band in low) && (band in high)) print band, low[band], high[band] }' \
    "$table" > "$data/$corner.dat"
  [[ $(wc -l < "$data/$corner.dat") == 64 ]] || { echo "dco_tuning: $table lacks a band's ends" >&2; exit 1; }
done

# Plot each band's span from code 0 to code 255, with the output range
echo "dco_tuning: plotting $image"
gnuplot <<PLOT
set terminal pngcairo size 760,480 font "DejaVu Sans,9"
set output "$image"
set xlabel "band"
set ylabel "frequency, MHz"
set title "DCO tuning, every band from fine code 0 to 255, schematic ($label)" noenhanced
set grid
set key top left noenhanced
set xrange [-1:64]
set arrow from -1,812.5 to 64,812.5 nohead dt 2 lc rgb "gray30"
set arrow from -1,1187.5 to 64,1187.5 nohead dt 2 lc rgb "gray30"
plot "$data/ss.dat" using 1:2:3 with filledcurves fs transparent solid 0.35 lc rgb "#1f77b4" title "ss", \
     "$data/tt.dat" using 1:2:3 with filledcurves fs transparent solid 0.35 lc rgb "#2ca02c" title "tt", \
     "$data/ff.dat" using 1:2:3 with filledcurves fs transparent solid 0.35 lc rgb "#d62728" title "ff"
PLOT
echo "dco_tuning: wrote $image"
