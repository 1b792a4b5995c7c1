#!/usr/bin/env bash
# Unit tests, with the listed misses run apart
set -u
cd "$(dirname "$0")/.."
build=build/cmake

# Collect the tests listed as misses in signoff/pending
misses=$(awk '/^ctest:/ { sub(/^ctest:/, "", $1); print $1 }' signoff/pending)
pattern=$(printf '%s\n' $misses | sed 's/[.]/[.]/g' | paste -sd'|')

echo "== unit tests"
if [ -n "$pattern" ]; then
  ctest --test-dir "$build" --output-on-failure -E "^($pattern)\$" || exit 1
else
  ctest --test-dir "$build" --output-on-failure || exit 1
fi

# Run each listed miss through its test binary, since it must still fail while it is listed
status=0
for test in $misses; do
  echo "== listed miss: $test"
  command=$(ctest --test-dir "$build" -N -V -R "^${test//./[.]}\$" | sed -n 's/^[0-9]*: Test command: //p')
  if [ -z "$command" ]; then
    echo "unit_tests: listed miss $test is not a test"
    status=1
  elif eval "$command"; then
    echo "unit_tests: listed miss $test now passes; remove it from signoff/pending"
    status=1
  else
    echo "unit_tests: $test still fails, as listed in signoff/pending"
  fi
done
exit $status
