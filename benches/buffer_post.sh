#!/usr/bin/env bash
# Output frequency, duty and buffer power
set -euo pipefail
wave="$SIGNOFF_DIR/buffer_out.txt"
half=$(awk "BEGIN { print $SIGNOFF_VDD / 2 }")
gcmeasure=build/cmake/measure/gcmeasure

# Measure the settled cycles only; the ring settles within 25 ns of the start
"$gcmeasure" freq "$wave" --col 0 --threshold "$half" --from 35e-9 | grep '^freq_mhz'
"$gcmeasure" duty "$wave" --col 0 --threshold "$half" --from 35e-9 | sed -n 's/^duty_m[ai][xn]_pct/duty_pct/p'
"$gcmeasure" power "$wave" --col 2 --vdd "$SIGNOFF_VDD" --from 35e-9
