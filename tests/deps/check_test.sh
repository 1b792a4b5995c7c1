#!/usr/bin/env bash
# Tool check of install_deps.sh with one tool taken off PATH
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
scratch=$(mktemp -d)
shell=$(command -v bash)
trap 'rm -rf "$scratch"' EXIT
status=0

# Link the machine's tools into one folder, leaving out the tool under test. The check itself uses
# only bash builtins, so that folder is the whole PATH that it needs.
tools=(signoff ngspice iverilog vvp verilator openroad yosys patch)
shadow() {
  local left_out=$1 folder=$scratch/path_$1
  mkdir -p "$folder"
  for tool in "${tools[@]}"; do
    [ "$tool" = "$left_out" ] && continue
    ln -s "$(command -v "$tool")" "$folder/$tool"
  done
  echo "$folder"
}

# Every tool is found when all are there
echo "check_test: all tools on PATH"
if ! bash "$root/scripts/install_deps.sh" --check; then
  echo "check_test: FAIL: the check failed with every tool present"
  status=1
fi

# Each missing tool fails the check at once and is named
for tool in openroad yosys patch ngspice; do
  echo "check_test: $tool taken off PATH"
  folder=$(shadow "$tool")
  output=$(PATH="$folder" "$shell" "$root/scripts/install_deps.sh" --check 2>&1)
  code=$?
  echo "$output"
  if [ "$code" = 0 ] || ! grep -q "install_deps: $tool is missing" <<< "$output"; then
    echo "check_test: FAIL: $tool off PATH gave exit $code"
    status=1
  fi
done

# A missing flow folder fails too
echo "check_test: FLOW_HOME at a folder without the flow"
output=$(FLOW_HOME="$scratch/nowhere" bash "$root/scripts/install_deps.sh" --check 2>&1)
code=$?
if [ "$code" = 0 ] || ! grep -q "OpenROAD-flow-scripts" <<< "$output"; then
  echo "check_test: FAIL: a missing FLOW_HOME gave exit $code"
  status=1
fi
[ "$status" = 0 ] && echo "check_test: passed"
exit $status
