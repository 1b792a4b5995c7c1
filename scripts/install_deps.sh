#!/usr/bin/env bash
# Build dependencies from Debian's packages
set -euo pipefail

# Check the tools that the machine itself must provide, before anything runs, so that a machine
# without one fails at once rather than part way through the sign-off. With --check, only this.
missing_tools=()
for tool in signoff ngspice iverilog vvp verilator openroad yosys patch; do
  command -v "$tool" >/dev/null || missing_tools+=("$tool")
done
[ -d "${PDK_ROOT:-/nonexistent}/sky130A" ] || missing_tools+=("the sky130A PDK under \$PDK_ROOT")
[ -f "${FLOW_HOME:-/nonexistent}/Makefile" ] || missing_tools+=("OpenROAD-flow-scripts under \$FLOW_HOME")
if [ ${#missing_tools[@]} -gt 0 ]; then
  for tool in "${missing_tools[@]}"; do
    echo "install_deps: $tool is missing; it is not installed by this script"
  done
  exit 1
fi
echo "install_deps: the machine's tools are present"
[ "${1:-}" = "--check" ] && exit 0

# List the Debian packages that are missing
missing=()
command -v cmake >/dev/null || missing+=(cmake)
command -v g++ >/dev/null || missing+=(g++)
command -v python3 >/dev/null || missing+=(python3)
python3 -m pip --version >/dev/null 2>&1 || missing+=(python3-pip)
[ -f /usr/include/fftw3.h ] || missing+=(libfftw3-dev)
[ -f /usr/include/gtest/gtest.h ] || missing+=(libgtest-dev)

# Install them, which needs root
if [ ${#missing[@]} -gt 0 ]; then
  echo "install_deps: installing ${missing[*]}"
  export DEBIAN_FRONTEND=noninteractive
  apt-get update -qq
  apt-get install -y -qq --no-install-recommends "${missing[@]}" >/dev/null
fi

# gdstk for the layout script, from PyPI
# Debian's own python3 refuses a plain pip install into it, so that case takes the override.
if ! python3 -c "import gdstk" 2>/dev/null; then
  echo "install_deps: installing gdstk with pip"
  python3 -m pip install -q gdstk 2>/dev/null || python3 -m pip install -q --break-system-packages gdstk
fi
echo "install_deps: all present"
