#!/usr/bin/env bash
# DCO core layout and its extracted netlists
set -euo pipefail
cd "$(dirname "$0")/.."

# draw the core
python3 layout/dco_core.py

# extract it, then merge its parallel fingers for the benches of the whole PLL
echo "layout: signoff extract signoff/dco_core.toml dco_core"
signoff extract signoff/dco_core.toml dco_core
python3 layout/merge_fingers.py
