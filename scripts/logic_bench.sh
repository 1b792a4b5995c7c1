#!/usr/bin/env bash
# Logic bench on the tt and ff parameter files
set -uo pipefail
cd "$(dirname "$0")/.."
model=build/cmake/model/gcmodel

# Run the scenarios on each file, keeping each log
[ -x "$model" ] || { echo "logic_bench: $model is missing; run make tools" >&2; exit 1; }
mkdir -p build/logic
failures=0
cases=0
for corner in tt ff; do
  params=tests/cases/model/${corner}_measured.params
  log=build/logic/scenarios_$corner.log
  echo "== logic bench on $params"
  "$model" scenarios "$params" > "$log"
  status=$?
  grep -vE '^(failures|cases) = ' "$log"
  found=$(sed -n 's/^failures = \([0-9]*\)$/\1/p' "$log")
  ran=$(sed -n 's/^cases = \([0-9]*\)$/\1/p' "$log")
  if [ "$status" != 0 ] || [ -z "$found" ] || [ -z "$ran" ]; then
    echo "logic_bench: the run on $params failed (status $status) or printed no summary" >&2
    exit 1
  fi
  echo "${corner}_failures = $found"
  echo "${corner}_cases = $ran"
  failures=$((failures + found))
  cases=$((cases + ran))
done

# Totals, which the rows read
echo "failures = $failures"
echo "cases = $cases"
# times must run in this shell, as a pipe would time a child
times > "${TMPDIR:-/tmp}/times.$$"
echo "cpu_minutes = $(tail -n 1 "${TMPDIR:-/tmp}/times.$$" | awk -f scripts/cpu_minutes.awk)"
rm -f "${TMPDIR:-/tmp}/times.$$"
