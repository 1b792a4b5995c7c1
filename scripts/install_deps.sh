#!/usr/bin/env bash
# Build dependencies from Debian's packages
set -euo pipefail

# List what is missing
missing=()
command -v cmake >/dev/null || missing+=(cmake)
command -v g++ >/dev/null || missing+=(g++)
command -v python3 >/dev/null || missing+=(python3)
[ -f /usr/include/fftw3.h ] || missing+=(libfftw3-dev)
[ -f /usr/include/gtest/gtest.h ] || missing+=(libgtest-dev)

# Install it, which needs root
if [ ${#missing[@]} -gt 0 ]; then
  echo "install_deps: installing ${missing[*]}"
  export DEBIAN_FRONTEND=noninteractive
  apt-get update -qq
  apt-get install -y -qq --no-install-recommends "${missing[@]}" >/dev/null
fi

# Check the tools that the machine itself must provide
for tool in signoff ngspice iverilog verilator; do
  command -v "$tool" >/dev/null || { echo "install_deps: $tool is not on PATH"; exit 1; }
done
[ -d "${PDK_ROOT:-/nonexistent}/sky130A" ] || { echo "install_deps: no sky130A under PDK_ROOT"; exit 1; }
echo "install_deps: all present"
