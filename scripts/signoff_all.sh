#!/usr/bin/env bash
# Sign-off of every configuration
set -u
cd "$(dirname "$0")/.."

echo "== open items (signoff/pending)"
cat signoff/pending
echo

# Draw and extract the DCO core, which the configurations check and simulate
echo "== bash layout/build.sh"
bash layout/build.sh || { echo "signoff_all: the DCO core layout failed"; exit 1; }
echo

status=0
found=0
for config in signoff/*.toml; do
  case "$config" in *.limits.toml) continue ;; esac
  found=1
  name=$(basename "$config" .toml)
  echo "== signoff run $config"
  log="build/signoff-$name.log"
  mkdir -p build
  signoff run "$config" 2>&1 | tee "$log"
  verdict=$(tail -n 1 "$log")
  case "$verdict" in
    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;;
    *) echo "signoff_all: $config ended with: $verdict"; status=1 ;;
  esac
done

# Fail when no configuration ran
if [ "$found" = 0 ]; then
  echo "signoff_all: no configuration in signoff/"
  exit 1
fi
exit $status
