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

# Run the configurations side by side, since the core's own is short beside the PLL's, and print
# each log whole once all have ended
status=0
found=0
names=()
mkdir -p build
for config in signoff/*.toml; do
  case "$config" in *.limits.toml) continue ;; esac
  found=1
  name=$(basename "$config" .toml)
  names+=("$name")
  echo "== signoff run $config, started $(date -u +%H:%M:%S)"
  signoff run "$config" > "build/signoff-$name.log" 2>&1 &
done
wait

for name in "${names[@]}"; do
  log="build/signoff-$name.log"
  echo "== signoff run signoff/$name.toml"
  cat "$log"
  verdict=$(tail -n 1 "$log")
  case "$verdict" in
    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;;
    *) echo "signoff_all: signoff/$name.toml ended with: $verdict"; status=1 ;;
  esac
done

# Fail when no configuration ran
if [ "$found" = 0 ]; then
  echo "signoff_all: no configuration in signoff/"
  exit 1
fi
exit $status
